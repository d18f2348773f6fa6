v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_amp_hold.sym  Hold buffer with its output switch
* ===========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 -120 -70 -100 -70 {}
T {VG} -95 -76 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {OUT} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {SOUT} 95 -56 0 1 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {DRIVE} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {DRIVEB} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {VBN} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {VBNC} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VBPC} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {REFRESH} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {REFRESHB} -95 64 0 0 0.2 0.2 {}
L 4 60 -120 60 -100 {}
T {VDD} 60 -96 0 1 0.2 0.2 {}
L 4 60 100 60 120 {}
T {VSS} 60 84 0 1 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VG dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=OUT dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=SOUT dir=out}
B 5 -122.5 -52.5 -117.5 -47.5 {name=DRIVE dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=DRIVEB dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBN dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=VBNC dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VBPC dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=REFRESH dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=REFRESHB dir=in}
B 5 57.5 -122.5 62.5 -117.5 {name=VDD dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {@symname} -100 -124 0 0 0.25 0.25 {}
T {@name} -100 106 0 0 0.25 0.25 {}

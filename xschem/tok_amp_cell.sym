v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_amp_cell.sym  Memory-cell amplifier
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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -50 -100 -50 {}
T {VG} -95 -56 0 0 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {OUT} 95 -56 0 1 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {VBN} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {VBNC} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {VBPC} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {REFRESH} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {REFRESHB} -95 44 0 0 0.2 0.2 {}
L 4 60 -100 60 -80 {}
T {VDD} 60 -76 0 1 0.2 0.2 {}
L 4 60 80 60 100 {}
T {VSS} 60 64 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VG dir=inout}
B 5 117.5 -52.5 122.5 -47.5 {name=OUT dir=out}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VBN dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBNC dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=VBPC dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=REFRESH dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=REFRESHB dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=VDD dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {@symname} -100 -104 0 0 0.25 0.25 {}
T {@name} -100 86 0 0 0.25 0.25 {}

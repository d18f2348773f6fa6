v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_gm.sym  Summing transconductor, complementary current sources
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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -10 100 -10 {}
T {OUT} 75 -16 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {GN} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {GP} -75 4 0 0 0.2 0.2 {}
L 4 40 -60 40 -40 {}
T {VDD} 40 -36 0 1 0.2 0.2 {}
L 4 40 40 40 60 {}
T {VSS} 40 24 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=GN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=GP dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {@symname} -80 -64 0 0 0.25 0.25 {}
T {@name} -80 46 0 0 0.25 0.25 {}

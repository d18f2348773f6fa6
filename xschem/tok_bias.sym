v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {========================================
tok_bias.sym  Symbol of the bias block
========================================} -100 -260 0 0 0.2 0.2 {hide=true}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IREF dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=VBN_CELL dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VBNC_CELL dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=VBPC_CELL dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VBN_HOLD dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VBNC_HOLD dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VBPC_HOLD dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 -120 -100 -100 -100 {}
T {IREF} -95 -106 0 0 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {VBN_CELL} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {VBNC_CELL} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {VBPC_CELL} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {VBN_HOLD} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {VBNC_HOLD} 95 54 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {VBPC_HOLD} 95 94 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
T {VDD} -14 -135 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {VSS} -14 120 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 0 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_boot_output.sym  Bootstrapped output switch of the hold buffer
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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {ON} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {ONB} -75 14 0 0 0.2 0.2 {}
L 4 40 -70 40 -50 {}
T {VDD} 40 -46 0 1 0.2 0.2 {}
L 4 40 50 40 70 {}
T {VSS} 40 34 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ON dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ONB dir=in}
B 5 37.5 -72.5 42.5 -67.5 {name=VDD dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {@symname} -80 -74 0 0 0.25 0.25 {}
T {@name} -80 56 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_gm.sch  Summing transconductor, complementary current sources
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -350 -480 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -350 -450 0 0 {name=p2 lab=GN}
C {devices/ipin.sym} -350 -420 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -350 -390 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -350 -360 0 0 {name=p5 lab=VSS}
T {pfet source, gm_pstack_m units in series} -120 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name="tcleval(MP\\\\[1..$tokmere::slice::gm_pstack_m\\\\])"
L="tcleval($tokmere::slice::gm_l)"
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -330 -40 -330 {}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l1 sig_type=std_logic lab=GP}
N 20 -330 80 -330 {}
C {devices/lab_pin.sym} 80 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -360 20 -380 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab="tcleval(VDD,P\\\\[1..[expr $tokmere::slice::gm_pstack_m - 1]\\\\])"}
N 20 -300 20 -280 {}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l4 sig_type=std_logic lab="tcleval(P\\\\[1..[expr $tokmere::slice::gm_pstack_m - 1]\\\\],OUT)"}
T {nfet source, gm_nstack_m units in series} 330 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -330 0 0 {name="tcleval(MN\\\\[1..$tokmere::slice::gm_nstack_m\\\\])"
L="tcleval($tokmere::slice::gm_l)"
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -330 410 -330 {}
C {devices/lab_pin.sym} 410 -330 0 0 {name=l5 sig_type=std_logic lab=GN}
N 470 -330 530 -330 {}
C {devices/lab_pin.sym} 530 -330 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 470 -360 470 -380 {}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l7 sig_type=std_logic lab="tcleval(OUT,N\\\\[1..[expr $tokmere::slice::gm_nstack_m - 1]\\\\])"}
N 470 -300 470 -280 {}
C {devices/lab_pin.sym} 470 -280 0 1 {name=l8 sig_type=std_logic lab="tcleval(N\\\\[1..[expr $tokmere::slice::gm_nstack_m - 1]\\\\],VSS)"}
T {Each stack is one instance array of its unit count, its inner nets a bus, so the netlist is a plain series chain.} -120 -200 0 0 0.3 0.3 {}
T {The bus brackets are escaped so that the substitution of tcleval leaves them to xschem. Counts start at 2.} -120 -170 0 0 0.3 0.3 {}

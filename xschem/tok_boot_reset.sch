v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_boot_reset.sch  Bootstrapped output reset switch
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -350 -480 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -350 -450 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -350 -420 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -350 -390 0 0 {name=p4 lab=ONB}
C {devices/iopin.sym} -350 -360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -350 -330 0 0 {name=p6 lab=VSS}
T {Switch} -100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MSW
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_reset_m)"
model=nfet_01v8
spiceprefix=X
}
N 20 -180 20 -200 {}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=IN}
N -20 -150 -40 -150 {}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l2 sig_type=std_logic lab=G}
N 20 -120 20 -100 {}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=OUT}
N 20 -150 80 -150 {}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l4 sig_type=std_logic lab=CB}
T {Gate drive} -100 20 0 0 0.4 0.4 {}
C {tok_boot_drive.sym} 0 150 0 0 {name=XDRIVE}
N -100 130 -120 130 {}
C {devices/lab_pin.sym} -120 130 0 0 {name=l5 sig_type=std_logic lab=IN}
N 100 130 120 130 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l6 sig_type=std_logic lab=G}
N 100 150 120 150 {}
C {devices/lab_pin.sym} 120 150 0 1 {name=l7 sig_type=std_logic lab=CB}
N -100 150 -120 150 {}
C {devices/lab_pin.sym} -120 150 0 0 {name=l8 sig_type=std_logic lab=ON}
N -100 170 -120 170 {}
C {devices/lab_pin.sym} -120 170 0 0 {name=l9 sig_type=std_logic lab=ONB}
N 40 80 40 60 {}
C {devices/lab_pin.sym} 40 60 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 40 220 40 240 {}
C {devices/lab_pin.sym} 40 240 0 1 {name=l11 sig_type=std_logic lab=VSS}

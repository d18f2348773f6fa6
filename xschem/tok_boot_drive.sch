v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_boot_drive.sch  Gate drive of a bootstrapped switch
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -420 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -700 -390 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -700 -360 0 0 {name=p3 lab=CB}
C {devices/ipin.sym} -700 -330 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -700 -300 0 0 {name=p5 lab=ONB}
C {devices/iopin.sym} -700 -270 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -240 0 0 {name=p7 lab=VSS}
T {Boot capacitor and charging path} -420 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=MP1
L=0.15
W=2
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=pfet_01v8
spiceprefix=X
}
N -280 -220 -280 -200 {}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l1 sig_type=std_logic lab=CT}
N -320 -250 -340 -250 {}
C {devices/lab_pin.sym} -340 -250 0 0 {name=l2 sig_type=std_logic lab=G}
N -280 -280 -280 -300 {}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -280 -250 -220 -250 {}
C {devices/lab_pin.sym} -220 -250 0 1 {name=l4 sig_type=std_logic lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -50 0 0 {name=CBOOT
W=5
L=5
MF="tcleval($tokmere::slice::boot_cap_m)"
model=cap_mim_m3_1
spiceprefix=X
}
N -300 -80 -300 -100 {}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l5 sig_type=std_logic lab=CT}
N -300 -20 -300 0 {}
C {devices/lab_pin.sym} -300 0 0 0 {name=l6 sig_type=std_logic lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MB2
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_discharge_m)"
model=nfet_01v8
spiceprefix=X
}
N -280 120 -280 100 {}
C {devices/lab_pin.sym} -280 100 0 1 {name=l7 sig_type=std_logic lab=CB}
N -320 150 -340 150 {}
C {devices/lab_pin.sym} -340 150 0 0 {name=l8 sig_type=std_logic lab=ONB}
N -280 180 -280 200 {}
C {devices/lab_pin.sym} -280 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -280 150 -220 150 {}
C {devices/lab_pin.sym} -220 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {Gate drive} 100 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MP4
L=0.15
W=2
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=pfet_01v8
spiceprefix=X
}
N 220 -220 220 -200 {}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l11 sig_type=std_logic lab=G}
N 180 -250 160 -250 {}
C {devices/lab_pin.sym} 160 -250 0 0 {name=l12 sig_type=std_logic lab=X}
N 220 -280 220 -300 {}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l13 sig_type=std_logic lab=CT}
N 220 -250 280 -250 {}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l14 sig_type=std_logic lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 450 -250 0 0 {name=MP7
L=0.15
W=2
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=pfet_01v8
spiceprefix=X
}
N 470 -220 470 -200 {}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l15 sig_type=std_logic lab=X}
N 430 -250 410 -250 {}
C {devices/lab_pin.sym} 410 -250 0 0 {name=l16 sig_type=std_logic lab=ON}
N 470 -280 470 -300 {}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 470 -250 530 -250 {}
C {devices/lab_pin.sym} 530 -250 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN5
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=nfet_01v8
spiceprefix=X
}
N 220 -30 220 -50 {}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l19 sig_type=std_logic lab=X}
N 180 0 160 0 {}
C {devices/lab_pin.sym} 160 0 0 0 {name=l20 sig_type=std_logic lab=G}
N 220 30 220 50 {}
C {devices/lab_pin.sym} 220 50 0 1 {name=l21 sig_type=std_logic lab=CB}
N 220 0 280 0 {}
C {devices/lab_pin.sym} 280 0 0 1 {name=l22 sig_type=std_logic lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN6
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=nfet_01v8
spiceprefix=X
}
N 470 -30 470 -50 {}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l23 sig_type=std_logic lab=X}
N 430 0 410 0 {}
C {devices/lab_pin.sym} 410 0 0 0 {name=l24 sig_type=std_logic lab=ON}
N 470 30 470 50 {}
C {devices/lab_pin.sym} 470 50 0 1 {name=l25 sig_type=std_logic lab=CB}
N 470 0 530 0 {}
C {devices/lab_pin.sym} 530 0 0 1 {name=l26 sig_type=std_logic lab=CB}
T {Gate discharge} 650 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -250 0 0 {name=MN8C
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_discharge_m)"
model=nfet_01v8
spiceprefix=X
}
N 770 -280 770 -300 {}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l27 sig_type=std_logic lab=G}
N 730 -250 710 -250 {}
C {devices/lab_pin.sym} 710 -250 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 770 -220 770 -200 {}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l29 sig_type=std_logic lab=Y}
N 770 -250 830 -250 {}
C {devices/lab_pin.sym} 830 -250 0 1 {name=l30 sig_type=std_logic lab=CB}
C {sky130_fd_pr/nfet_01v8.sym} 750 -50 0 0 {name=MN8
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_discharge_m)"
model=nfet_01v8
spiceprefix=X
}
N 770 -80 770 -100 {}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l31 sig_type=std_logic lab=Y}
N 730 -50 710 -50 {}
C {devices/lab_pin.sym} 710 -50 0 0 {name=l32 sig_type=std_logic lab=ONB}
N 770 -20 770 0 {}
C {devices/lab_pin.sym} 770 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 770 -50 830 -50 {}
C {devices/lab_pin.sym} 830 -50 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Body to input} 650 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MB3
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::boot_aux_m)"
model=nfet_01v8
spiceprefix=X
}
N 770 170 770 150 {}
C {devices/lab_pin.sym} 770 150 0 1 {name=l35 sig_type=std_logic lab=CB}
N 730 200 710 200 {}
C {devices/lab_pin.sym} 710 200 0 0 {name=l36 sig_type=std_logic lab=G}
N 770 230 770 250 {}
C {devices/lab_pin.sym} 770 250 0 1 {name=l37 sig_type=std_logic lab=IN}
N 770 200 830 200 {}
C {devices/lab_pin.sym} 830 200 0 1 {name=l38 sig_type=std_logic lab=CB}
T {MN8C has its body on CB, not on Y, so that it shares the isolated p-well of MB3, MN5 and MN6.} -420 320 0 0 0.3 0.3 {}
T {Y stays above CB. MP1 and MP4 sit in an n-well of their own on CT, which rises above vdd.} -420 350 0 0 0.3 0.3 {}

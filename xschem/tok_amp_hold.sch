v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tok_amp_hold.sch  Hold buffer with its output switch
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -350 -480 0 0 {name=p1 lab=VG}
C {devices/opin.sym} -350 -450 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -350 -420 0 0 {name=p3 lab=SOUT}
C {devices/ipin.sym} -350 -390 0 0 {name=p4 lab=DRIVE}
C {devices/ipin.sym} -350 -360 0 0 {name=p5 lab=DRIVEB}
C {devices/ipin.sym} -350 -330 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -350 -300 0 0 {name=p7 lab=VBNC}
C {devices/ipin.sym} -350 -270 0 0 {name=p8 lab=VBPC}
C {devices/ipin.sym} -350 -240 0 0 {name=p9 lab=REFRESH}
C {devices/ipin.sym} -350 -210 0 0 {name=p10 lab=REFRESHB}
C {devices/iopin.sym} -350 -180 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -350 -150 0 0 {name=p12 lab=VSS}
T {Telescopic inverter} -120 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MPIN
L=0.50
W=2
nf=1
mult="tcleval($tokmere::slice::hold_pin_m)"
model=pfet_01v8
spiceprefix=X
}
N 20 -300 20 -280 {}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=PD}
N -20 -330 -40 -330 {}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l2 sig_type=std_logic lab=GP}
N 20 -360 20 -380 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 -330 80 -330 {}
C {devices/lab_pin.sym} 80 -330 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPCAS
L=0.50
W=2
nf=1
mult="tcleval($tokmere::slice::hold_pcas_m)"
model=pfet_01v8
spiceprefix=X
}
N 20 -170 20 -150 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=OUT}
N -20 -200 -40 -200 {}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l6 sig_type=std_logic lab=VBPC}
N 20 -230 20 -250 {}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=PD}
N 20 -200 80 -200 {}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNCAS
L=0.50
W=1
nf=1
mult="tcleval($tokmere::slice::hold_ncas_m)"
model=nfet_01v8
spiceprefix=X
}
N 20 -90 20 -110 {}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=OUT}
N -20 -60 -40 -60 {}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l10 sig_type=std_logic lab=VBNC}
N 20 -30 20 -10 {}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=ND}
N 20 -60 80 -60 {}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MNIN
L=0.50
W=1
nf=1
mult="tcleval($tokmere::slice::hold_nin_m)"
model=nfet_01v8
spiceprefix=X
}
N 20 40 20 20 {}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=ND}
N -20 70 -40 70 {}
C {devices/lab_pin.sym} -40 70 0 0 {name=l14 sig_type=std_logic lab=GN}
N 20 100 20 120 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 20 70 80 70 {}
C {devices/lab_pin.sym} 80 70 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Level shift} 230 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CLN
W=5
L=5
MF="tcleval($tokmere::slice::hold_cls_m)"
model=cap_mim_m3_1
spiceprefix=X
}
N 300 -280 300 -300 {}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l17 sig_type=std_logic lab=VG}
N 300 -220 300 -200 {}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l18 sig_type=std_logic lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=CLP
W=5
L=5
MF="tcleval($tokmere::slice::hold_cls_m)"
model=cap_mim_m3_1
spiceprefix=X
}
N 300 -80 300 -100 {}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l19 sig_type=std_logic lab=VG}
N 300 -20 300 0 {}
C {devices/lab_pin.sym} 300 0 0 0 {name=l20 sig_type=std_logic lab=GP}
T {Park refresh} 480 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -330 0 0 {name=MRNN
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::refresh_m)"
model=nfet_01v8
spiceprefix=X
}
N 620 -360 620 -380 {}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l21 sig_type=std_logic lab=GN}
N 580 -330 560 -330 {}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l22 sig_type=std_logic lab=REFRESH}
N 620 -300 620 -280 {}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l23 sig_type=std_logic lab=VBN}
N 620 -330 680 -330 {}
C {devices/lab_pin.sym} 680 -330 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MRNP
L=0.15
W=2
nf=1
mult="tcleval($tokmere::slice::refresh_m)"
model=pfet_01v8
spiceprefix=X
}
N 620 -170 620 -150 {}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l25 sig_type=std_logic lab=GN}
N 580 -200 560 -200 {}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l26 sig_type=std_logic lab=REFRESHB}
N 620 -230 620 -250 {}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l27 sig_type=std_logic lab=VBN}
N 620 -200 680 -200 {}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MRPN
L=0.15
W=1
nf=1
mult="tcleval($tokmere::slice::refresh_m)"
model=nfet_01v8
spiceprefix=X
}
N 620 -90 620 -110 {}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l29 sig_type=std_logic lab=GP}
N 580 -60 560 -60 {}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l30 sig_type=std_logic lab=REFRESH}
N 620 -30 620 -10 {}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l31 sig_type=std_logic lab=OUT}
N 620 -60 680 -60 {}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 70 0 0 {name=MRPP
L=0.15
W=2
nf=1
mult="tcleval($tokmere::slice::refresh_m)"
model=pfet_01v8
spiceprefix=X
}
N 620 100 620 120 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l33 sig_type=std_logic lab=GP}
N 580 70 560 70 {}
C {devices/lab_pin.sym} 560 70 0 0 {name=l34 sig_type=std_logic lab=REFRESHB}
N 620 40 620 20 {}
C {devices/lab_pin.sym} 620 20 0 1 {name=l35 sig_type=std_logic lab=OUT}
N 620 70 680 70 {}
C {devices/lab_pin.sym} 680 70 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {Output switch} 880 -480 0 0 0.4 0.4 {}
C {tok_boot_output.sym} 1000 -250 0 0 {name=XSWITCH}
N 900 -270 880 -270 {}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l37 sig_type=std_logic lab=OUT}
N 1100 -270 1120 -270 {}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l38 sig_type=std_logic lab=SOUT}
N 900 -250 880 -250 {}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l39 sig_type=std_logic lab=DRIVE}
N 900 -230 880 -230 {}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l40 sig_type=std_logic lab=DRIVEB}
N 1040 -320 1040 -340 {}
C {devices/lab_pin.sym} 1040 -340 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1040 -180 1040 -160 {}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l42 sig_type=std_logic lab=VSS}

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
T {pfet source, 9 units in series} -120 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP1
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -700 -40 -700 {}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l1 sig_type=std_logic lab=GP}
N 20 -700 80 -700 {}
C {devices/lab_pin.sym} 80 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -730 20 -750 {}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 -670 20 -650 {}
N 20 -650 20 -630 {}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l4 sig_type=std_logic lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP2
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -600 -40 -600 {}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l5 sig_type=std_logic lab=GP}
N 20 -600 80 -600 {}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 20 -570 20 -550 {}
N 20 -550 20 -530 {}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l7 sig_type=std_logic lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP3
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -500 -40 -500 {}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l8 sig_type=std_logic lab=GP}
N 20 -500 80 -500 {}
C {devices/lab_pin.sym} 80 -500 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 20 -470 20 -450 {}
N 20 -450 20 -430 {}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l10 sig_type=std_logic lab=P3}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP4
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -400 -40 -400 {}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l11 sig_type=std_logic lab=GP}
N 20 -400 80 -400 {}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 20 -370 20 -350 {}
N 20 -350 20 -330 {}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l13 sig_type=std_logic lab=P4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP5
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -300 -40 -300 {}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l14 sig_type=std_logic lab=GP}
N 20 -300 80 -300 {}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 20 -270 20 -250 {}
N 20 -250 20 -230 {}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=P5}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP6
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -200 -40 -200 {}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l17 sig_type=std_logic lab=GP}
N 20 -200 80 -200 {}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l19 sig_type=std_logic lab=P6}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP7
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 -100 -40 -100 {}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l20 sig_type=std_logic lab=GP}
N 20 -100 80 -100 {}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {}
N 20 -50 20 -30 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l22 sig_type=std_logic lab=P7}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP8
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 0 -40 0 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l23 sig_type=std_logic lab=GP}
N 20 0 80 0 {}
C {devices/lab_pin.sym} 80 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 20 30 20 50 {}
N 20 50 20 70 {}
C {devices/lab_pin.sym} 20 50 0 1 {name=l25 sig_type=std_logic lab=P8}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP9
L=1.00
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 100 -40 100 {}
C {devices/lab_pin.sym} -40 100 0 0 {name=l26 sig_type=std_logic lab=GP}
N 20 100 80 100 {}
C {devices/lab_pin.sym} 80 100 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 20 130 20 150 {}
C {devices/lab_pin.sym} 20 150 0 1 {name=l28 sig_type=std_logic lab=OUT}
T {nfet source, 14 units in series} 330 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -700 0 0 {name=MN1
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -700 410 -700 {}
C {devices/lab_pin.sym} 410 -700 0 0 {name=l29 sig_type=std_logic lab=GN}
N 470 -700 530 -700 {}
C {devices/lab_pin.sym} 530 -700 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 470 -730 470 -750 {}
C {devices/lab_pin.sym} 470 -750 0 1 {name=l31 sig_type=std_logic lab=OUT}
N 470 -670 470 -650 {}
N 470 -650 470 -630 {}
C {devices/lab_pin.sym} 470 -650 0 1 {name=l32 sig_type=std_logic lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 450 -600 0 0 {name=MN2
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -600 410 -600 {}
C {devices/lab_pin.sym} 410 -600 0 0 {name=l33 sig_type=std_logic lab=GN}
N 470 -600 530 -600 {}
C {devices/lab_pin.sym} 530 -600 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 470 -570 470 -550 {}
N 470 -550 470 -530 {}
C {devices/lab_pin.sym} 470 -550 0 1 {name=l35 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 450 -500 0 0 {name=MN3
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -500 410 -500 {}
C {devices/lab_pin.sym} 410 -500 0 0 {name=l36 sig_type=std_logic lab=GN}
N 470 -500 530 -500 {}
C {devices/lab_pin.sym} 530 -500 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 470 -470 470 -450 {}
N 470 -450 470 -430 {}
C {devices/lab_pin.sym} 470 -450 0 1 {name=l38 sig_type=std_logic lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=MN4
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -400 410 -400 {}
C {devices/lab_pin.sym} 410 -400 0 0 {name=l39 sig_type=std_logic lab=GN}
N 470 -400 530 -400 {}
C {devices/lab_pin.sym} 530 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 470 -370 470 -350 {}
N 470 -350 470 -330 {}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l41 sig_type=std_logic lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=MN5
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -300 410 -300 {}
C {devices/lab_pin.sym} 410 -300 0 0 {name=l42 sig_type=std_logic lab=GN}
N 470 -300 530 -300 {}
C {devices/lab_pin.sym} 530 -300 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 470 -270 470 -250 {}
N 470 -250 470 -230 {}
C {devices/lab_pin.sym} 470 -250 0 1 {name=l44 sig_type=std_logic lab=N5}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=MN6
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -200 410 -200 {}
C {devices/lab_pin.sym} 410 -200 0 0 {name=l45 sig_type=std_logic lab=GN}
N 470 -200 530 -200 {}
C {devices/lab_pin.sym} 530 -200 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 470 -170 470 -150 {}
N 470 -150 470 -130 {}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l47 sig_type=std_logic lab=N6}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=MN7
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 -100 410 -100 {}
C {devices/lab_pin.sym} 410 -100 0 0 {name=l48 sig_type=std_logic lab=GN}
N 470 -100 530 -100 {}
C {devices/lab_pin.sym} 530 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 470 -70 470 -50 {}
N 470 -50 470 -30 {}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l50 sig_type=std_logic lab=N7}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN8
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 0 410 0 {}
C {devices/lab_pin.sym} 410 0 0 0 {name=l51 sig_type=std_logic lab=GN}
N 470 0 530 0 {}
C {devices/lab_pin.sym} 530 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 470 30 470 50 {}
N 470 50 470 70 {}
C {devices/lab_pin.sym} 470 50 0 1 {name=l53 sig_type=std_logic lab=N8}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MN9
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 100 410 100 {}
C {devices/lab_pin.sym} 410 100 0 0 {name=l54 sig_type=std_logic lab=GN}
N 470 100 530 100 {}
C {devices/lab_pin.sym} 530 100 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 470 130 470 150 {}
N 470 150 470 170 {}
C {devices/lab_pin.sym} 470 150 0 1 {name=l56 sig_type=std_logic lab=N9}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MN10
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 200 410 200 {}
C {devices/lab_pin.sym} 410 200 0 0 {name=l57 sig_type=std_logic lab=GN}
N 470 200 530 200 {}
C {devices/lab_pin.sym} 530 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 470 230 470 250 {}
N 470 250 470 270 {}
C {devices/lab_pin.sym} 470 250 0 1 {name=l59 sig_type=std_logic lab=N10}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MN11
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 300 410 300 {}
C {devices/lab_pin.sym} 410 300 0 0 {name=l60 sig_type=std_logic lab=GN}
N 470 300 530 300 {}
C {devices/lab_pin.sym} 530 300 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 470 330 470 350 {}
N 470 350 470 370 {}
C {devices/lab_pin.sym} 470 350 0 1 {name=l62 sig_type=std_logic lab=N11}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MN12
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 400 410 400 {}
C {devices/lab_pin.sym} 410 400 0 0 {name=l63 sig_type=std_logic lab=GN}
N 470 400 530 400 {}
C {devices/lab_pin.sym} 530 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 470 430 470 450 {}
N 470 450 470 470 {}
C {devices/lab_pin.sym} 470 450 0 1 {name=l65 sig_type=std_logic lab=N12}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=MN13
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 500 410 500 {}
C {devices/lab_pin.sym} 410 500 0 0 {name=l66 sig_type=std_logic lab=GN}
N 470 500 530 500 {}
C {devices/lab_pin.sym} 530 500 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 470 530 470 550 {}
N 470 550 470 570 {}
C {devices/lab_pin.sym} 470 550 0 1 {name=l68 sig_type=std_logic lab=N13}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MN14
L=1.00
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 600 410 600 {}
C {devices/lab_pin.sym} 410 600 0 0 {name=l69 sig_type=std_logic lab=GN}
N 470 600 530 600 {}
C {devices/lab_pin.sym} 530 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 470 630 470 650 {}
C {devices/lab_pin.sym} 470 650 0 1 {name=l71 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tok_bias.sch  Bias from one reference current
============================================================} -640 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=IREF}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=VBN_CELL}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=VBNC_CELL}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=VBPC_CELL}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=VBN_HOLD}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=VBNC_HOLD}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VBPC_HOLD}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=VSS}
T {Reference and mirrors, L 1.00 units} -300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -300 0 0 {name=MN0
W=1
L=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -330 0 0 {name=l_MN0_D lab=IREF}
C {lab_pin.sym} -260 -300 0 1 {name=l_MN0_G lab=IREF}
C {lab_pin.sym} -220 -270 0 0 {name=l_MN0_S lab=VSS}
C {lab_pin.sym} -220 -300 0 0 {name=l_MN0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 -160 0 0 {name=MN1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -190 0 0 {name=l_MN1_D lab=PB}
C {lab_pin.sym} -260 -160 0 1 {name=l_MN1_G lab=IREF}
C {lab_pin.sym} -220 -130 0 0 {name=l_MN1_S lab=VSS}
C {lab_pin.sym} -220 -160 0 0 {name=l_MN1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 -20 0 0 {name=MN2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -50 0 0 {name=l_MN2_D lab=VBPC_CELL}
C {lab_pin.sym} -260 -20 0 1 {name=l_MN2_G lab=IREF}
C {lab_pin.sym} -220 10 0 0 {name=l_MN2_S lab=VSS}
C {lab_pin.sym} -220 -20 0 0 {name=l_MN2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 120 0 0 {name=MN3
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 90 0 0 {name=l_MN3_D lab=VBPC_HOLD}
C {lab_pin.sym} -260 120 0 1 {name=l_MN3_G lab=IREF}
C {lab_pin.sym} -220 150 0 0 {name=l_MN3_S lab=VSS}
C {lab_pin.sym} -220 120 0 0 {name=l_MN3_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0
W=2
L=1
nf=1
mult=7
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 0 {name=l_MP0_D lab=PB}
C {lab_pin.sym} -20 -300 0 1 {name=l_MP0_G lab=PB}
C {lab_pin.sym} 20 -330 0 0 {name=l_MP0_S lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l_MP0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1
W=2
L=1
nf=1
mult=34
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_D lab=VBN_CELL}
C {lab_pin.sym} -20 -160 0 1 {name=l_MP1_G lab=PB}
C {lab_pin.sym} 20 -190 0 0 {name=l_MP1_S lab=VDD}
C {lab_pin.sym} 20 -160 0 0 {name=l_MP1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MP2
W=2
L=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 10 0 0 {name=l_MP2_D lab=VBNC_CELL}
C {lab_pin.sym} -20 -20 0 1 {name=l_MP2_G lab=PB}
C {lab_pin.sym} 20 -50 0 0 {name=l_MP2_S lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l_MP2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP3
W=2
L=1
nf=1
mult=32
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 0 {name=l_MP3_D lab=VBN_HOLD}
C {lab_pin.sym} -20 120 0 1 {name=l_MP3_G lab=PB}
C {lab_pin.sym} 20 90 0 0 {name=l_MP3_S lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l_MP3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP4
W=2
L=1
nf=1
mult=7
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l_MP4_D lab=VBNC_HOLD}
C {lab_pin.sym} -20 260 0 1 {name=l_MP4_G lab=PB}
C {lab_pin.sym} 20 230 0 0 {name=l_MP4_S lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l_MP4_B lab=VDD}
T {Memory-cell amplifier, L 0.15 replica and cascode gates} 240 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MRINC
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -250 0 0 {name=l_MRINC_D lab=NRC}
C {lab_pin.sym} 280 -220 0 1 {name=l_MRINC_G lab=VBN_CELL}
C {lab_pin.sym} 320 -190 0 0 {name=l_MRINC_S lab=VSS}
C {lab_pin.sym} 320 -220 0 0 {name=l_MRINC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=MRCASC
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -350 0 0 {name=l_MRCASC_D lab=VBN_CELL}
C {lab_pin.sym} 280 -320 0 1 {name=l_MRCASC_G lab=VBNC_CELL}
C {lab_pin.sym} 320 -290 0 0 {name=l_MRCASC_S lab=NRC}
C {lab_pin.sym} 320 -320 0 0 {name=l_MRCASC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MGNC
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -350 0 0 {name=l_MGNC_D lab=VBNC_CELL}
C {lab_pin.sym} 480 -320 0 1 {name=l_MGNC_G lab=VBNC_CELL}
C {lab_pin.sym} 520 -290 0 0 {name=l_MGNC_S lab=NSC}
C {lab_pin.sym} 520 -320 0 0 {name=l_MGNC_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=MDNC1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -250 0 0 {name=l_MDNC1_D lab=NSC}
C {lab_pin.sym} 480 -220 0 1 {name=l_MDNC1_G lab=VBNC_CELL}
C {lab_pin.sym} 520 -190 0 0 {name=l_MDNC1_S lab=NSC1}
C {lab_pin.sym} 520 -220 0 0 {name=l_MDNC1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MDNC2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -170 0 0 {name=l_MDNC2_D lab=NSC1}
C {lab_pin.sym} 480 -140 0 1 {name=l_MDNC2_G lab=VBNC_CELL}
C {lab_pin.sym} 520 -110 0 0 {name=l_MDNC2_S lab=NSC2}
C {lab_pin.sym} 520 -140 0 0 {name=l_MDNC2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MDNC3
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -90 0 0 {name=l_MDNC3_D lab=NSC2}
C {lab_pin.sym} 480 -60 0 1 {name=l_MDNC3_G lab=VBNC_CELL}
C {lab_pin.sym} 520 -30 0 0 {name=l_MDNC3_S lab=NSC3}
C {lab_pin.sym} 520 -60 0 0 {name=l_MDNC3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MDNC4
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -10 0 0 {name=l_MDNC4_D lab=NSC3}
C {lab_pin.sym} 480 20 0 1 {name=l_MDNC4_G lab=VBNC_CELL}
C {lab_pin.sym} 520 50 0 0 {name=l_MDNC4_S lab=NSC4}
C {lab_pin.sym} 520 20 0 0 {name=l_MDNC4_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MDNC5
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 0 {name=l_MDNC5_D lab=NSC4}
C {lab_pin.sym} 480 100 0 1 {name=l_MDNC5_G lab=VBNC_CELL}
C {lab_pin.sym} 520 130 0 0 {name=l_MDNC5_S lab=NSC5}
C {lab_pin.sym} 520 100 0 0 {name=l_MDNC5_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=MDNC6
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 150 0 0 {name=l_MDNC6_D lab=NSC5}
C {lab_pin.sym} 480 180 0 1 {name=l_MDNC6_G lab=VBNC_CELL}
C {lab_pin.sym} 520 210 0 0 {name=l_MDNC6_S lab=NSC6}
C {lab_pin.sym} 520 180 0 0 {name=l_MDNC6_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=MDNC7
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 0 {name=l_MDNC7_D lab=NSC6}
C {lab_pin.sym} 480 260 0 1 {name=l_MDNC7_G lab=VBNC_CELL}
C {lab_pin.sym} 520 290 0 0 {name=l_MDNC7_S lab=NSC7}
C {lab_pin.sym} 520 260 0 0 {name=l_MDNC7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=MDNC8
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 310 0 0 {name=l_MDNC8_D lab=NSC7}
C {lab_pin.sym} 480 340 0 1 {name=l_MDNC8_G lab=VBNC_CELL}
C {lab_pin.sym} 520 370 0 0 {name=l_MDNC8_S lab=NSC8}
C {lab_pin.sym} 520 340 0 0 {name=l_MDNC8_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MDNC9
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 390 0 0 {name=l_MDNC9_D lab=NSC8}
C {lab_pin.sym} 480 420 0 1 {name=l_MDNC9_G lab=VBNC_CELL}
C {lab_pin.sym} 520 450 0 0 {name=l_MDNC9_S lab=NSC9}
C {lab_pin.sym} 520 420 0 0 {name=l_MDNC9_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MDNC10
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 470 0 0 {name=l_MDNC10_D lab=NSC9}
C {lab_pin.sym} 480 500 0 1 {name=l_MDNC10_G lab=VBNC_CELL}
C {lab_pin.sym} 520 530 0 0 {name=l_MDNC10_S lab=NSC10}
C {lab_pin.sym} 520 500 0 0 {name=l_MDNC10_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=MDNC11
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -250 0 0 {name=l_MDNC11_D lab=NSC10}
C {lab_pin.sym} 680 -220 0 1 {name=l_MDNC11_G lab=VBNC_CELL}
C {lab_pin.sym} 720 -190 0 0 {name=l_MDNC11_S lab=NSC11}
C {lab_pin.sym} 720 -220 0 0 {name=l_MDNC11_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MDNC12
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -170 0 0 {name=l_MDNC12_D lab=NSC11}
C {lab_pin.sym} 680 -140 0 1 {name=l_MDNC12_G lab=VBNC_CELL}
C {lab_pin.sym} 720 -110 0 0 {name=l_MDNC12_S lab=NSC12}
C {lab_pin.sym} 720 -140 0 0 {name=l_MDNC12_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MDNC13
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -90 0 0 {name=l_MDNC13_D lab=NSC12}
C {lab_pin.sym} 680 -60 0 1 {name=l_MDNC13_G lab=VBNC_CELL}
C {lab_pin.sym} 720 -30 0 0 {name=l_MDNC13_S lab=NSC13}
C {lab_pin.sym} 720 -60 0 0 {name=l_MDNC13_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MDNC14
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -10 0 0 {name=l_MDNC14_D lab=NSC13}
C {lab_pin.sym} 680 20 0 1 {name=l_MDNC14_G lab=VBNC_CELL}
C {lab_pin.sym} 720 50 0 0 {name=l_MDNC14_S lab=NSC14}
C {lab_pin.sym} 720 20 0 0 {name=l_MDNC14_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MDNC15
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 0 {name=l_MDNC15_D lab=NSC14}
C {lab_pin.sym} 680 100 0 1 {name=l_MDNC15_G lab=VBNC_CELL}
C {lab_pin.sym} 720 130 0 0 {name=l_MDNC15_S lab=NSC15}
C {lab_pin.sym} 720 100 0 0 {name=l_MDNC15_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MDNC16
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 150 0 0 {name=l_MDNC16_D lab=NSC15}
C {lab_pin.sym} 680 180 0 1 {name=l_MDNC16_G lab=VBNC_CELL}
C {lab_pin.sym} 720 210 0 0 {name=l_MDNC16_S lab=NSC16}
C {lab_pin.sym} 720 180 0 0 {name=l_MDNC16_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MDNC17
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 230 0 0 {name=l_MDNC17_D lab=NSC16}
C {lab_pin.sym} 680 260 0 1 {name=l_MDNC17_G lab=VBNC_CELL}
C {lab_pin.sym} 720 290 0 0 {name=l_MDNC17_S lab=NSC17}
C {lab_pin.sym} 720 260 0 0 {name=l_MDNC17_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MDNC18
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 310 0 0 {name=l_MDNC18_D lab=NSC17}
C {lab_pin.sym} 680 340 0 1 {name=l_MDNC18_G lab=VBNC_CELL}
C {lab_pin.sym} 720 370 0 0 {name=l_MDNC18_S lab=NSC18}
C {lab_pin.sym} 720 340 0 0 {name=l_MDNC18_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MDNC19
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 390 0 0 {name=l_MDNC19_D lab=NSC18}
C {lab_pin.sym} 680 420 0 1 {name=l_MDNC19_G lab=VBNC_CELL}
C {lab_pin.sym} 720 450 0 0 {name=l_MDNC19_S lab=NSC19}
C {lab_pin.sym} 720 420 0 0 {name=l_MDNC19_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MDNC20
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 470 0 0 {name=l_MDNC20_D lab=NSC19}
C {lab_pin.sym} 680 500 0 1 {name=l_MDNC20_G lab=VBNC_CELL}
C {lab_pin.sym} 720 530 0 0 {name=l_MDNC20_S lab=NSC20}
C {lab_pin.sym} 720 500 0 0 {name=l_MDNC20_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=MDNC21
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -250 0 0 {name=l_MDNC21_D lab=NSC20}
C {lab_pin.sym} 880 -220 0 1 {name=l_MDNC21_G lab=VBNC_CELL}
C {lab_pin.sym} 920 -190 0 0 {name=l_MDNC21_S lab=NSC21}
C {lab_pin.sym} 920 -220 0 0 {name=l_MDNC21_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MDNC22
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -170 0 0 {name=l_MDNC22_D lab=NSC21}
C {lab_pin.sym} 880 -140 0 1 {name=l_MDNC22_G lab=VBNC_CELL}
C {lab_pin.sym} 920 -110 0 0 {name=l_MDNC22_S lab=NSC22}
C {lab_pin.sym} 920 -140 0 0 {name=l_MDNC22_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MDNC23
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -90 0 0 {name=l_MDNC23_D lab=NSC22}
C {lab_pin.sym} 880 -60 0 1 {name=l_MDNC23_G lab=VBNC_CELL}
C {lab_pin.sym} 920 -30 0 0 {name=l_MDNC23_S lab=NSC23}
C {lab_pin.sym} 920 -60 0 0 {name=l_MDNC23_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MDNC24
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -10 0 0 {name=l_MDNC24_D lab=NSC23}
C {lab_pin.sym} 880 20 0 1 {name=l_MDNC24_G lab=VBNC_CELL}
C {lab_pin.sym} 920 50 0 0 {name=l_MDNC24_S lab=NSC24}
C {lab_pin.sym} 920 20 0 0 {name=l_MDNC24_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MDNC25
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l_MDNC25_D lab=NSC24}
C {lab_pin.sym} 880 100 0 1 {name=l_MDNC25_G lab=VBNC_CELL}
C {lab_pin.sym} 920 130 0 0 {name=l_MDNC25_S lab=NSC25}
C {lab_pin.sym} 920 100 0 0 {name=l_MDNC25_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MDNC26
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 150 0 0 {name=l_MDNC26_D lab=NSC25}
C {lab_pin.sym} 880 180 0 1 {name=l_MDNC26_G lab=VBNC_CELL}
C {lab_pin.sym} 920 210 0 0 {name=l_MDNC26_S lab=NSC26}
C {lab_pin.sym} 920 180 0 0 {name=l_MDNC26_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MDNC27
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l_MDNC27_D lab=NSC26}
C {lab_pin.sym} 880 260 0 1 {name=l_MDNC27_G lab=VBNC_CELL}
C {lab_pin.sym} 920 290 0 0 {name=l_MDNC27_S lab=NSC27}
C {lab_pin.sym} 920 260 0 0 {name=l_MDNC27_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MDNC28
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 310 0 0 {name=l_MDNC28_D lab=NSC27}
C {lab_pin.sym} 880 340 0 1 {name=l_MDNC28_G lab=VBNC_CELL}
C {lab_pin.sym} 920 370 0 0 {name=l_MDNC28_S lab=NSC28}
C {lab_pin.sym} 920 340 0 0 {name=l_MDNC28_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MDNC29
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 390 0 0 {name=l_MDNC29_D lab=NSC28}
C {lab_pin.sym} 880 420 0 1 {name=l_MDNC29_G lab=VBNC_CELL}
C {lab_pin.sym} 920 450 0 0 {name=l_MDNC29_S lab=NSC29}
C {lab_pin.sym} 920 420 0 0 {name=l_MDNC29_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MDNC30
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 0 {name=l_MDNC30_D lab=NSC29}
C {lab_pin.sym} 880 500 0 1 {name=l_MDNC30_G lab=VBNC_CELL}
C {lab_pin.sym} 920 530 0 0 {name=l_MDNC30_S lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l_MDNC30_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -320 0 0 {name=MGPC
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -350 0 0 {name=l_MGPC_S lab=PSC}
C {lab_pin.sym} 1130 -320 0 1 {name=l_MGPC_G lab=VBPC_CELL}
C {lab_pin.sym} 1170 -290 0 0 {name=l_MGPC_D lab=VBPC_CELL}
C {lab_pin.sym} 1170 -320 0 0 {name=l_MGPC_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -220 0 0 {name=MDPC1
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -250 0 0 {name=l_MDPC1_S lab=PSC1}
C {lab_pin.sym} 1130 -220 0 1 {name=l_MDPC1_G lab=VBPC_CELL}
C {lab_pin.sym} 1170 -190 0 0 {name=l_MDPC1_D lab=PSC}
C {lab_pin.sym} 1170 -220 0 0 {name=l_MDPC1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -140 0 0 {name=MDPC2
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -170 0 0 {name=l_MDPC2_S lab=PSC2}
C {lab_pin.sym} 1130 -140 0 1 {name=l_MDPC2_G lab=VBPC_CELL}
C {lab_pin.sym} 1170 -110 0 0 {name=l_MDPC2_D lab=PSC1}
C {lab_pin.sym} 1170 -140 0 0 {name=l_MDPC2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -60 0 0 {name=MDPC3
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -90 0 0 {name=l_MDPC3_S lab=PSC3}
C {lab_pin.sym} 1130 -60 0 1 {name=l_MDPC3_G lab=VBPC_CELL}
C {lab_pin.sym} 1170 -30 0 0 {name=l_MDPC3_D lab=PSC2}
C {lab_pin.sym} 1170 -60 0 0 {name=l_MDPC3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 20 0 0 {name=MDPC4
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -10 0 0 {name=l_MDPC4_S lab=VDD}
C {lab_pin.sym} 1130 20 0 1 {name=l_MDPC4_G lab=VBPC_CELL}
C {lab_pin.sym} 1170 50 0 0 {name=l_MDPC4_D lab=PSC3}
C {lab_pin.sym} 1170 20 0 0 {name=l_MDPC4_B lab=VDD}
T {Hold buffer, L 0.50 replica and cascode gates} 1490 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -220 0 0 {name=MRINH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1570 -250 0 0 {name=l_MRINH_D lab=NRH}
C {lab_pin.sym} 1530 -220 0 1 {name=l_MRINH_G lab=VBN_HOLD}
C {lab_pin.sym} 1570 -190 0 0 {name=l_MRINH_S lab=VSS}
C {lab_pin.sym} 1570 -220 0 0 {name=l_MRINH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -320 0 0 {name=MRCASH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1570 -350 0 0 {name=l_MRCASH_D lab=VBN_HOLD}
C {lab_pin.sym} 1530 -320 0 1 {name=l_MRCASH_G lab=VBNC_HOLD}
C {lab_pin.sym} 1570 -290 0 0 {name=l_MRCASH_S lab=NRH}
C {lab_pin.sym} 1570 -320 0 0 {name=l_MRCASH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -320 0 0 {name=MGNH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -350 0 0 {name=l_MGNH_D lab=VBNC_HOLD}
C {lab_pin.sym} 1730 -320 0 1 {name=l_MGNH_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 -290 0 0 {name=l_MGNH_S lab=NSH}
C {lab_pin.sym} 1770 -320 0 0 {name=l_MGNH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -220 0 0 {name=MDNH1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -250 0 0 {name=l_MDNH1_D lab=NSH}
C {lab_pin.sym} 1730 -220 0 1 {name=l_MDNH1_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 -190 0 0 {name=l_MDNH1_S lab=NSH1}
C {lab_pin.sym} 1770 -220 0 0 {name=l_MDNH1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -140 0 0 {name=MDNH2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -170 0 0 {name=l_MDNH2_D lab=NSH1}
C {lab_pin.sym} 1730 -140 0 1 {name=l_MDNH2_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 -110 0 0 {name=l_MDNH2_S lab=NSH2}
C {lab_pin.sym} 1770 -140 0 0 {name=l_MDNH2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -60 0 0 {name=MDNH3
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -90 0 0 {name=l_MDNH3_D lab=NSH2}
C {lab_pin.sym} 1730 -60 0 1 {name=l_MDNH3_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 -30 0 0 {name=l_MDNH3_S lab=NSH3}
C {lab_pin.sym} 1770 -60 0 0 {name=l_MDNH3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 20 0 0 {name=MDNH4
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -10 0 0 {name=l_MDNH4_D lab=NSH3}
C {lab_pin.sym} 1730 20 0 1 {name=l_MDNH4_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 50 0 0 {name=l_MDNH4_S lab=NSH4}
C {lab_pin.sym} 1770 20 0 0 {name=l_MDNH4_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MDNH5
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 70 0 0 {name=l_MDNH5_D lab=NSH4}
C {lab_pin.sym} 1730 100 0 1 {name=l_MDNH5_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 130 0 0 {name=l_MDNH5_S lab=NSH5}
C {lab_pin.sym} 1770 100 0 0 {name=l_MDNH5_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 180 0 0 {name=MDNH6
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 150 0 0 {name=l_MDNH6_D lab=NSH5}
C {lab_pin.sym} 1730 180 0 1 {name=l_MDNH6_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 210 0 0 {name=l_MDNH6_S lab=NSH6}
C {lab_pin.sym} 1770 180 0 0 {name=l_MDNH6_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 260 0 0 {name=MDNH7
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 230 0 0 {name=l_MDNH7_D lab=NSH6}
C {lab_pin.sym} 1730 260 0 1 {name=l_MDNH7_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 290 0 0 {name=l_MDNH7_S lab=NSH7}
C {lab_pin.sym} 1770 260 0 0 {name=l_MDNH7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 340 0 0 {name=MDNH8
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 310 0 0 {name=l_MDNH8_D lab=NSH7}
C {lab_pin.sym} 1730 340 0 1 {name=l_MDNH8_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 370 0 0 {name=l_MDNH8_S lab=NSH8}
C {lab_pin.sym} 1770 340 0 0 {name=l_MDNH8_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 420 0 0 {name=MDNH9
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 390 0 0 {name=l_MDNH9_D lab=NSH8}
C {lab_pin.sym} 1730 420 0 1 {name=l_MDNH9_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 450 0 0 {name=l_MDNH9_S lab=NSH9}
C {lab_pin.sym} 1770 420 0 0 {name=l_MDNH9_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 500 0 0 {name=MDNH10
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 470 0 0 {name=l_MDNH10_D lab=NSH9}
C {lab_pin.sym} 1730 500 0 1 {name=l_MDNH10_G lab=VBNC_HOLD}
C {lab_pin.sym} 1770 530 0 0 {name=l_MDNH10_S lab=NSH10}
C {lab_pin.sym} 1770 500 0 0 {name=l_MDNH10_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -220 0 0 {name=MDNH11
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 -250 0 0 {name=l_MDNH11_D lab=NSH10}
C {lab_pin.sym} 1930 -220 0 1 {name=l_MDNH11_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 -190 0 0 {name=l_MDNH11_S lab=NSH11}
C {lab_pin.sym} 1970 -220 0 0 {name=l_MDNH11_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -140 0 0 {name=MDNH12
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 -170 0 0 {name=l_MDNH12_D lab=NSH11}
C {lab_pin.sym} 1930 -140 0 1 {name=l_MDNH12_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 -110 0 0 {name=l_MDNH12_S lab=NSH12}
C {lab_pin.sym} 1970 -140 0 0 {name=l_MDNH12_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -60 0 0 {name=MDNH13
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 -90 0 0 {name=l_MDNH13_D lab=NSH12}
C {lab_pin.sym} 1930 -60 0 1 {name=l_MDNH13_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 -30 0 0 {name=l_MDNH13_S lab=NSH13}
C {lab_pin.sym} 1970 -60 0 0 {name=l_MDNH13_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 20 0 0 {name=MDNH14
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 -10 0 0 {name=l_MDNH14_D lab=NSH13}
C {lab_pin.sym} 1930 20 0 1 {name=l_MDNH14_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 50 0 0 {name=l_MDNH14_S lab=NSH14}
C {lab_pin.sym} 1970 20 0 0 {name=l_MDNH14_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 100 0 0 {name=MDNH15
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 70 0 0 {name=l_MDNH15_D lab=NSH14}
C {lab_pin.sym} 1930 100 0 1 {name=l_MDNH15_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 130 0 0 {name=l_MDNH15_S lab=NSH15}
C {lab_pin.sym} 1970 100 0 0 {name=l_MDNH15_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 180 0 0 {name=MDNH16
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 150 0 0 {name=l_MDNH16_D lab=NSH15}
C {lab_pin.sym} 1930 180 0 1 {name=l_MDNH16_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 210 0 0 {name=l_MDNH16_S lab=NSH16}
C {lab_pin.sym} 1970 180 0 0 {name=l_MDNH16_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 260 0 0 {name=MDNH17
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 230 0 0 {name=l_MDNH17_D lab=NSH16}
C {lab_pin.sym} 1930 260 0 1 {name=l_MDNH17_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 290 0 0 {name=l_MDNH17_S lab=NSH17}
C {lab_pin.sym} 1970 260 0 0 {name=l_MDNH17_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 340 0 0 {name=MDNH18
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 310 0 0 {name=l_MDNH18_D lab=NSH17}
C {lab_pin.sym} 1930 340 0 1 {name=l_MDNH18_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 370 0 0 {name=l_MDNH18_S lab=NSH18}
C {lab_pin.sym} 1970 340 0 0 {name=l_MDNH18_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 420 0 0 {name=MDNH19
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 390 0 0 {name=l_MDNH19_D lab=NSH18}
C {lab_pin.sym} 1930 420 0 1 {name=l_MDNH19_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 450 0 0 {name=l_MDNH19_S lab=NSH19}
C {lab_pin.sym} 1970 420 0 0 {name=l_MDNH19_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1950 500 0 0 {name=MDNH20
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1970 470 0 0 {name=l_MDNH20_D lab=NSH19}
C {lab_pin.sym} 1930 500 0 1 {name=l_MDNH20_G lab=VBNC_HOLD}
C {lab_pin.sym} 1970 530 0 0 {name=l_MDNH20_S lab=NSH20}
C {lab_pin.sym} 1970 500 0 0 {name=l_MDNH20_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -220 0 0 {name=MDNH21
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -250 0 0 {name=l_MDNH21_D lab=NSH20}
C {lab_pin.sym} 2130 -220 0 1 {name=l_MDNH21_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 -190 0 0 {name=l_MDNH21_S lab=NSH21}
C {lab_pin.sym} 2170 -220 0 0 {name=l_MDNH21_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -140 0 0 {name=MDNH22
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -170 0 0 {name=l_MDNH22_D lab=NSH21}
C {lab_pin.sym} 2130 -140 0 1 {name=l_MDNH22_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 -110 0 0 {name=l_MDNH22_S lab=NSH22}
C {lab_pin.sym} 2170 -140 0 0 {name=l_MDNH22_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -60 0 0 {name=MDNH23
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -90 0 0 {name=l_MDNH23_D lab=NSH22}
C {lab_pin.sym} 2130 -60 0 1 {name=l_MDNH23_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 -30 0 0 {name=l_MDNH23_S lab=NSH23}
C {lab_pin.sym} 2170 -60 0 0 {name=l_MDNH23_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 20 0 0 {name=MDNH24
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 -10 0 0 {name=l_MDNH24_D lab=NSH23}
C {lab_pin.sym} 2130 20 0 1 {name=l_MDNH24_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 50 0 0 {name=l_MDNH24_S lab=NSH24}
C {lab_pin.sym} 2170 20 0 0 {name=l_MDNH24_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 100 0 0 {name=MDNH25
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 70 0 0 {name=l_MDNH25_D lab=NSH24}
C {lab_pin.sym} 2130 100 0 1 {name=l_MDNH25_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 130 0 0 {name=l_MDNH25_S lab=NSH25}
C {lab_pin.sym} 2170 100 0 0 {name=l_MDNH25_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 180 0 0 {name=MDNH26
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 150 0 0 {name=l_MDNH26_D lab=NSH25}
C {lab_pin.sym} 2130 180 0 1 {name=l_MDNH26_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 210 0 0 {name=l_MDNH26_S lab=NSH26}
C {lab_pin.sym} 2170 180 0 0 {name=l_MDNH26_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 260 0 0 {name=MDNH27
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 230 0 0 {name=l_MDNH27_D lab=NSH26}
C {lab_pin.sym} 2130 260 0 1 {name=l_MDNH27_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 290 0 0 {name=l_MDNH27_S lab=NSH27}
C {lab_pin.sym} 2170 260 0 0 {name=l_MDNH27_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 340 0 0 {name=MDNH28
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 310 0 0 {name=l_MDNH28_D lab=NSH27}
C {lab_pin.sym} 2130 340 0 1 {name=l_MDNH28_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 370 0 0 {name=l_MDNH28_S lab=NSH28}
C {lab_pin.sym} 2170 340 0 0 {name=l_MDNH28_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 420 0 0 {name=MDNH29
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2170 390 0 0 {name=l_MDNH29_D lab=NSH28}
C {lab_pin.sym} 2130 420 0 1 {name=l_MDNH29_G lab=VBNC_HOLD}
C {lab_pin.sym} 2170 450 0 0 {name=l_MDNH29_S lab=NSH29}
C {lab_pin.sym} 2170 420 0 0 {name=l_MDNH29_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -220 0 0 {name=MDNH30
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2370 -250 0 0 {name=l_MDNH30_D lab=NSH29}
C {lab_pin.sym} 2330 -220 0 1 {name=l_MDNH30_G lab=VBNC_HOLD}
C {lab_pin.sym} 2370 -190 0 0 {name=l_MDNH30_S lab=NSH30}
C {lab_pin.sym} 2370 -220 0 0 {name=l_MDNH30_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -140 0 0 {name=MDNH31
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2370 -170 0 0 {name=l_MDNH31_D lab=NSH30}
C {lab_pin.sym} 2330 -140 0 1 {name=l_MDNH31_G lab=VBNC_HOLD}
C {lab_pin.sym} 2370 -110 0 0 {name=l_MDNH31_S lab=NSH31}
C {lab_pin.sym} 2370 -140 0 0 {name=l_MDNH31_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -60 0 0 {name=MDNH32
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2370 -90 0 0 {name=l_MDNH32_D lab=NSH31}
C {lab_pin.sym} 2330 -60 0 1 {name=l_MDNH32_G lab=VBNC_HOLD}
C {lab_pin.sym} 2370 -30 0 0 {name=l_MDNH32_S lab=VSS}
C {lab_pin.sym} 2370 -60 0 0 {name=l_MDNH32_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -320 0 0 {name=MGPH
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -350 0 0 {name=l_MGPH_S lab=PSH}
C {lab_pin.sym} 2580 -320 0 1 {name=l_MGPH_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 -290 0 0 {name=l_MGPH_D lab=VBPC_HOLD}
C {lab_pin.sym} 2620 -320 0 0 {name=l_MGPH_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -220 0 0 {name=MDPH1
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -250 0 0 {name=l_MDPH1_S lab=PSH1}
C {lab_pin.sym} 2580 -220 0 1 {name=l_MDPH1_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 -190 0 0 {name=l_MDPH1_D lab=PSH}
C {lab_pin.sym} 2620 -220 0 0 {name=l_MDPH1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -140 0 0 {name=MDPH2
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -170 0 0 {name=l_MDPH2_S lab=PSH2}
C {lab_pin.sym} 2580 -140 0 1 {name=l_MDPH2_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 -110 0 0 {name=l_MDPH2_D lab=PSH1}
C {lab_pin.sym} 2620 -140 0 0 {name=l_MDPH2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -60 0 0 {name=MDPH3
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -90 0 0 {name=l_MDPH3_S lab=PSH3}
C {lab_pin.sym} 2580 -60 0 1 {name=l_MDPH3_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 -30 0 0 {name=l_MDPH3_D lab=PSH2}
C {lab_pin.sym} 2620 -60 0 0 {name=l_MDPH3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 20 0 0 {name=MDPH4
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -10 0 0 {name=l_MDPH4_S lab=PSH4}
C {lab_pin.sym} 2580 20 0 1 {name=l_MDPH4_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 50 0 0 {name=l_MDPH4_D lab=PSH3}
C {lab_pin.sym} 2620 20 0 0 {name=l_MDPH4_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MDPH5
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 70 0 0 {name=l_MDPH5_S lab=PSH5}
C {lab_pin.sym} 2580 100 0 1 {name=l_MDPH5_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 130 0 0 {name=l_MDPH5_D lab=PSH4}
C {lab_pin.sym} 2620 100 0 0 {name=l_MDPH5_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 180 0 0 {name=MDPH6
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 150 0 0 {name=l_MDPH6_S lab=PSH6}
C {lab_pin.sym} 2580 180 0 1 {name=l_MDPH6_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 210 0 0 {name=l_MDPH6_D lab=PSH5}
C {lab_pin.sym} 2620 180 0 0 {name=l_MDPH6_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 260 0 0 {name=MDPH7
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 230 0 0 {name=l_MDPH7_S lab=PSH7}
C {lab_pin.sym} 2580 260 0 1 {name=l_MDPH7_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 290 0 0 {name=l_MDPH7_D lab=PSH6}
C {lab_pin.sym} 2620 260 0 0 {name=l_MDPH7_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 340 0 0 {name=MDPH8
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 310 0 0 {name=l_MDPH8_S lab=PSH8}
C {lab_pin.sym} 2580 340 0 1 {name=l_MDPH8_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 370 0 0 {name=l_MDPH8_D lab=PSH7}
C {lab_pin.sym} 2620 340 0 0 {name=l_MDPH8_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 420 0 0 {name=MDPH9
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 390 0 0 {name=l_MDPH9_S lab=PSH9}
C {lab_pin.sym} 2580 420 0 1 {name=l_MDPH9_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 450 0 0 {name=l_MDPH9_D lab=PSH8}
C {lab_pin.sym} 2620 420 0 0 {name=l_MDPH9_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MDPH10
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 470 0 0 {name=l_MDPH10_S lab=PSH10}
C {lab_pin.sym} 2580 500 0 1 {name=l_MDPH10_G lab=VBPC_HOLD}
C {lab_pin.sym} 2620 530 0 0 {name=l_MDPH10_D lab=PSH9}
C {lab_pin.sym} 2620 500 0 0 {name=l_MDPH10_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -220 0 0 {name=MDPH11
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -250 0 0 {name=l_MDPH11_S lab=PSH11}
C {lab_pin.sym} 2780 -220 0 1 {name=l_MDPH11_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 -190 0 0 {name=l_MDPH11_D lab=PSH10}
C {lab_pin.sym} 2820 -220 0 0 {name=l_MDPH11_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -140 0 0 {name=MDPH12
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -170 0 0 {name=l_MDPH12_S lab=PSH12}
C {lab_pin.sym} 2780 -140 0 1 {name=l_MDPH12_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 -110 0 0 {name=l_MDPH12_D lab=PSH11}
C {lab_pin.sym} 2820 -140 0 0 {name=l_MDPH12_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -60 0 0 {name=MDPH13
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -90 0 0 {name=l_MDPH13_S lab=PSH13}
C {lab_pin.sym} 2780 -60 0 1 {name=l_MDPH13_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 -30 0 0 {name=l_MDPH13_D lab=PSH12}
C {lab_pin.sym} 2820 -60 0 0 {name=l_MDPH13_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 20 0 0 {name=MDPH14
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -10 0 0 {name=l_MDPH14_S lab=PSH14}
C {lab_pin.sym} 2780 20 0 1 {name=l_MDPH14_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 50 0 0 {name=l_MDPH14_D lab=PSH13}
C {lab_pin.sym} 2820 20 0 0 {name=l_MDPH14_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MDPH15
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 70 0 0 {name=l_MDPH15_S lab=PSH15}
C {lab_pin.sym} 2780 100 0 1 {name=l_MDPH15_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 130 0 0 {name=l_MDPH15_D lab=PSH14}
C {lab_pin.sym} 2820 100 0 0 {name=l_MDPH15_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 180 0 0 {name=MDPH16
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 150 0 0 {name=l_MDPH16_S lab=PSH16}
C {lab_pin.sym} 2780 180 0 1 {name=l_MDPH16_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 210 0 0 {name=l_MDPH16_D lab=PSH15}
C {lab_pin.sym} 2820 180 0 0 {name=l_MDPH16_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=MDPH17
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 230 0 0 {name=l_MDPH17_S lab=PSH17}
C {lab_pin.sym} 2780 260 0 1 {name=l_MDPH17_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 290 0 0 {name=l_MDPH17_D lab=PSH16}
C {lab_pin.sym} 2820 260 0 0 {name=l_MDPH17_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 340 0 0 {name=MDPH18
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 310 0 0 {name=l_MDPH18_S lab=PSH18}
C {lab_pin.sym} 2780 340 0 1 {name=l_MDPH18_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 370 0 0 {name=l_MDPH18_D lab=PSH17}
C {lab_pin.sym} 2820 340 0 0 {name=l_MDPH18_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 420 0 0 {name=MDPH19
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 390 0 0 {name=l_MDPH19_S lab=VDD}
C {lab_pin.sym} 2780 420 0 1 {name=l_MDPH19_G lab=VBPC_HOLD}
C {lab_pin.sym} 2820 450 0 0 {name=l_MDPH19_D lab=PSH18}
C {lab_pin.sym} 2820 420 0 0 {name=l_MDPH19_B lab=VDD}

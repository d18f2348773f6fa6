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
mult=8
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
mult=4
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
mult=4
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
mult=8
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
mult=4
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
mult=6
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
mult=6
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
mult=7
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
C {lab_pin.sym} 520 290 0 0 {name=l_MDNC7_S lab=VSS}
C {lab_pin.sym} 520 260 0 0 {name=l_MDNC7_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 260 0 0 {name=MGPC
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 290 0 0 {name=l_MGPC_D lab=VBPC_CELL}
C {lab_pin.sym} 730 260 0 1 {name=l_MGPC_G lab=VBPC_CELL}
C {lab_pin.sym} 770 230 0 0 {name=l_MGPC_S lab=PSC}
C {lab_pin.sym} 770 260 0 0 {name=l_MGPC_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 180 0 0 {name=MDPC1
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 210 0 0 {name=l_MDPC1_D lab=PSC}
C {lab_pin.sym} 730 180 0 1 {name=l_MDPC1_G lab=VBPC_CELL}
C {lab_pin.sym} 770 150 0 0 {name=l_MDPC1_S lab=PSC1}
C {lab_pin.sym} 770 180 0 0 {name=l_MDPC1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MDPC2
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 130 0 0 {name=l_MDPC2_D lab=PSC1}
C {lab_pin.sym} 730 100 0 1 {name=l_MDPC2_G lab=VBPC_CELL}
C {lab_pin.sym} 770 70 0 0 {name=l_MDPC2_S lab=PSC2}
C {lab_pin.sym} 770 100 0 0 {name=l_MDPC2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 20 0 0 {name=MDPC3
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 50 0 0 {name=l_MDPC3_D lab=PSC2}
C {lab_pin.sym} 730 20 0 1 {name=l_MDPC3_G lab=VBPC_CELL}
C {lab_pin.sym} 770 -10 0 0 {name=l_MDPC3_S lab=VDD}
C {lab_pin.sym} 770 20 0 0 {name=l_MDPC3_B lab=VDD}
T {Hold buffer, L 0.50 replica and cascode gates} 940 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MRINH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -250 0 0 {name=l_MRINH_D lab=NRH}
C {lab_pin.sym} 980 -220 0 1 {name=l_MRINH_G lab=VBN_HOLD}
C {lab_pin.sym} 1020 -190 0 0 {name=l_MRINH_S lab=VSS}
C {lab_pin.sym} 1020 -220 0 0 {name=l_MRINH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MRCASH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -350 0 0 {name=l_MRCASH_D lab=VBN_HOLD}
C {lab_pin.sym} 980 -320 0 1 {name=l_MRCASH_G lab=VBNC_HOLD}
C {lab_pin.sym} 1020 -290 0 0 {name=l_MRCASH_S lab=NRH}
C {lab_pin.sym} 1020 -320 0 0 {name=l_MRCASH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MGNH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -350 0 0 {name=l_MGNH_D lab=VBNC_HOLD}
C {lab_pin.sym} 1180 -320 0 1 {name=l_MGNH_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 -290 0 0 {name=l_MGNH_S lab=NSH}
C {lab_pin.sym} 1220 -320 0 0 {name=l_MGNH_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=MDNH1
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -250 0 0 {name=l_MDNH1_D lab=NSH}
C {lab_pin.sym} 1180 -220 0 1 {name=l_MDNH1_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 -190 0 0 {name=l_MDNH1_S lab=NSH1}
C {lab_pin.sym} 1220 -220 0 0 {name=l_MDNH1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MDNH2
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 0 {name=l_MDNH2_D lab=NSH1}
C {lab_pin.sym} 1180 -140 0 1 {name=l_MDNH2_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 -110 0 0 {name=l_MDNH2_S lab=NSH2}
C {lab_pin.sym} 1220 -140 0 0 {name=l_MDNH2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MDNH3
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -90 0 0 {name=l_MDNH3_D lab=NSH2}
C {lab_pin.sym} 1180 -60 0 1 {name=l_MDNH3_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MDNH3_S lab=NSH3}
C {lab_pin.sym} 1220 -60 0 0 {name=l_MDNH3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=MDNH4
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -10 0 0 {name=l_MDNH4_D lab=NSH3}
C {lab_pin.sym} 1180 20 0 1 {name=l_MDNH4_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 50 0 0 {name=l_MDNH4_S lab=NSH4}
C {lab_pin.sym} 1220 20 0 0 {name=l_MDNH4_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MDNH5
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l_MDNH5_D lab=NSH4}
C {lab_pin.sym} 1180 100 0 1 {name=l_MDNH5_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 130 0 0 {name=l_MDNH5_S lab=NSH5}
C {lab_pin.sym} 1220 100 0 0 {name=l_MDNH5_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=MDNH6
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 150 0 0 {name=l_MDNH6_D lab=NSH5}
C {lab_pin.sym} 1180 180 0 1 {name=l_MDNH6_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 210 0 0 {name=l_MDNH6_S lab=NSH6}
C {lab_pin.sym} 1220 180 0 0 {name=l_MDNH6_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MDNH7
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 0 {name=l_MDNH7_D lab=NSH6}
C {lab_pin.sym} 1180 260 0 1 {name=l_MDNH7_G lab=VBNC_HOLD}
C {lab_pin.sym} 1220 290 0 0 {name=l_MDNH7_S lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l_MDNH7_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 260 0 0 {name=MGPH
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 290 0 0 {name=l_MGPH_D lab=VBPC_HOLD}
C {lab_pin.sym} 1430 260 0 1 {name=l_MGPH_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 230 0 0 {name=l_MGPH_S lab=PSH}
C {lab_pin.sym} 1470 260 0 0 {name=l_MGPH_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 180 0 0 {name=MDPH1
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 210 0 0 {name=l_MDPH1_D lab=PSH}
C {lab_pin.sym} 1430 180 0 1 {name=l_MDPH1_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 150 0 0 {name=l_MDPH1_S lab=PSH1}
C {lab_pin.sym} 1470 180 0 0 {name=l_MDPH1_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=MDPH2
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 130 0 0 {name=l_MDPH2_D lab=PSH1}
C {lab_pin.sym} 1430 100 0 1 {name=l_MDPH2_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 70 0 0 {name=l_MDPH2_S lab=PSH2}
C {lab_pin.sym} 1470 100 0 0 {name=l_MDPH2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 20 0 0 {name=MDPH3
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 50 0 0 {name=l_MDPH3_D lab=PSH2}
C {lab_pin.sym} 1430 20 0 1 {name=l_MDPH3_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 -10 0 0 {name=l_MDPH3_S lab=PSH3}
C {lab_pin.sym} 1470 20 0 0 {name=l_MDPH3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -60 0 0 {name=MDPH4
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -30 0 0 {name=l_MDPH4_D lab=PSH3}
C {lab_pin.sym} 1430 -60 0 1 {name=l_MDPH4_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 -90 0 0 {name=l_MDPH4_S lab=PSH4}
C {lab_pin.sym} 1470 -60 0 0 {name=l_MDPH4_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -140 0 0 {name=MDPH5
W=2
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1470 -110 0 0 {name=l_MDPH5_D lab=PSH4}
C {lab_pin.sym} 1430 -140 0 1 {name=l_MDPH5_G lab=VBPC_HOLD}
C {lab_pin.sym} 1470 -170 0 0 {name=l_MDPH5_S lab=VDD}
C {lab_pin.sym} 1470 -140 0 0 {name=l_MDPH5_B lab=VDD}

* ===========================================================================
* amplifier.spice  Telescopic inverter amplifier and its bias replicas
* ===========================================================================

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

* VG is the virtual ground. In park refresh GN takes VBN and GP takes OUT,
* so the pfet input sets the output level and the nfet input carries the
* reference current.
.subckt tok_amplifier VG OUT GN GP VBN VBNC VBPC REFRESH REFRESHB VDD VSS
+ nin_m=6 nin_l=0.15 ncas_m=4 ncas_l=0.15 pcas_m=4 pcas_l=0.15 pin_m=7 pin_l=0.15
+ cls_m=2 refresh_m=1

* Telescopic inverter
XMPIN  PD   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L={pin_l}  m={pin_m}
XMPCAS OUT  VBPC  PD   VDD  sky130_fd_pr__pfet_01v8 W=2 L={pcas_l} m={pcas_m}
XMNCAS OUT  VBNC  ND   VSS  sky130_fd_pr__nfet_01v8 W=1 L={ncas_l} m={ncas_m}
XMNIN  ND   GN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L={nin_l}  m={nin_m}

* Level-shift capacitors
XCLN   VG   GN    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cls_m}
XCLP   VG   GP    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m={cls_m}

* Park refresh, refresh_m tok_switch_unit gates each. Their devices are
* written out because ngspice ignores m on an instance of a subcircuit that
* holds further instances.
XRNN   GN   REFRESH  VBN  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={refresh_m}
XRNP   GN   REFRESHB VBN  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 m={refresh_m}
XRPN   GP   REFRESH  OUT  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={refresh_m}
XRPP   GP   REFRESHB OUT  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 m={refresh_m}
.ends

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* The bench feeds a reference current into VBN and VBNC and draws one from
* VBPC. VBN comes from one input unit under one cascode unit, so the replica
* input sees about the drain voltage of the amplifier's input. Each cascode
* gate is one cascode unit, diode-connected, on a long device in triode
* whose gate is the same node. The long device's drop sets the input
* device's drain margin, and it tracks the cascode's threshold.
.subckt tok_amplifier_bias VBN VBNC VBPC VDD VSS
+ nin_l=0.15 ncas_l=0.15 pcas_l=0.15 ndrop_l=12 pdrop_l=2

* Input replica
XMRIN  NR   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L={nin_l}
XMRCAS VBN  VBNC  NR   VSS  sky130_fd_pr__nfet_01v8 W=1 L={ncas_l}

* Cascode gates
XMBNC  VBNC VBNC  NS   VSS  sky130_fd_pr__nfet_01v8 W=1 L={ncas_l}
XMBND  NS   VBNC  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L={ndrop_l}
XMBPC  VBPC VBPC  PS   VDD  sky130_fd_pr__pfet_01v8 W=2 L={pcas_l}
XMBPD  PS   VBPC  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L={pdrop_l}
.ends

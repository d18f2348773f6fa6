* ===========================================================================
* amp_bias.inc  Bias replica of the amplifier benches
* ===========================================================================

* The bias of the read feasibility study. Each cascode gate sits on a
* diode-connected cascode unit over a long device in triode, whose drop sets
* the input device's drain margin and tracks the cascode's threshold.
.subckt amp_bias VBN VBNC VBPC VDD VSS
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

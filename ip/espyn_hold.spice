* ----------------------------------------------------------------------
* espyn_hold.spice  Power-up hold of the bias lines
* ----------------------------------------------------------------------

.subckt espyn_hold VDD VSS VBP VBPC HOLD
XHOFF     HOLD    VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends espyn_hold

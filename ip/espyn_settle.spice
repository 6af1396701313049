* ----------------------------------------------------------------------
* espyn_settle.spice  Settling window on code edges
* ----------------------------------------------------------------------

.subckt espyn_settle VDD VSS VG RF_BIAS VBP VBPC WIDTH3 WIDTH2 WIDTH1 WIDTH0 CUR2 CUR1 CUR0 HOLD WIN
XWOFF     WIN     VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends espyn_settle

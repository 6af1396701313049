* ----------------------------------------------------------------------
* espyn_mux.spice  Test mux to the tester pad
* ----------------------------------------------------------------------

.subckt espyn_mux VDD VSS ICOPY RF_BIAS PAD TEST1 TEST0 VBP VBPC

* ----------------------------------------------------------------------
* TEST decode
* ----------------------------------------------------------------------
* The codes are static, so every gate uses L=0.5 to keep the leakage
* of the decode near zero at the fast corner.

* test inverters
XP1B      T1B      TEST1    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XN1B      T1B      TEST1    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XP0B      T0B      TEST0    VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XN0B      T0B      TEST0    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* copy select, NOR(TEST1, T0B)
XPCA      CA       TEST1    VDD      VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XPCB      SELC     T0B      CA       VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XNCA      SELC     TEST1    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XNCB      SELC     T0B      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPCI      SELCB    SELC     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XNCI      SELCB    SELC     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* bias select, NOR(T1B, TEST0)
XPBA      BA       T1B      VDD      VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XPBB      SELB     TEST0    BA       VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XNBA      SELB     T1B      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XNBB      SELB     TEST0    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPBI      SELBB    SELB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XNBI      SELBB    SELB     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Reference copy gate
* ----------------------------------------------------------------------
* The pad at 0.9 V is mid-rail, so at the slow corner both devices are
* nearly off and ICOPY sits about 0.3 V above the pad, which the copy
* leg tolerates. L=0.3 holds the off leakage into the pad under 1 pA at
* the fast corner, where L=0.15 leaks 23 nA.
XTCN      ICOPY    SELC     PAD      VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.3  ad=2.32   as=2.32   pd=16.58 ps=16.58
XTCP      ICOPY    SELCB    PAD      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.3  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* RF_BIAS gate
* ----------------------------------------------------------------------
* The series resistor keeps a pad and its cable off the compensation
* node, and limits the current when the pad is still driven.
XRSER     RF_BIAS  VGS      VSS      sky130_fd_pr__res_high_po w=0.35 l=100
* carries only the meter current
XTBN      VGS      SELB     PAD      VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
XTBP      VGS      SELBB    PAD      VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWPAD     PAD      VSS      30f
CWVGS     VGS      VSS      5f

.ends espyn_mux

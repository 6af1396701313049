* ----------------------------------------------------------------------
* espyn_mux.spice  Test mux to the tester pad
* ----------------------------------------------------------------------

.subckt espyn_mux VDD VSS ICOPY RF_BIAS PAD PAD_SENSE TEST1 TEST0 VBP VBPC
* PAD_SENSE is the pad buffer's feedback gate. The top joins it to PAD;
* it is a port of its own so that a bench can break the buffer's loop
* there.
* VBP and VBPC are not used here, because the buffer runs from the copy
* current, which draws nothing new from the distribution's gate lines.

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

* buffer select, NOR(T1B, TEST0)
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
* Pad buffer
* ----------------------------------------------------------------------
* A folded-cascode follower, on only in TEST = 10, reads RF_BIAS on a
* gate, so a driven or charged pad never reaches VG or RF_BIAS. Its output
* is the pad, and its feedback gate (PAD_SENSE) is joined to the pad at
* the top. In TEST = 10 the copy leg is
* steered into the buffer's bias diode instead of the pad. A cell of its
* own on VBP and VBPC kicked the distribution at every turn-on and off.

* copy current, 5 units of 2 uA
XSB       ICOPY    SELB     NB       VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XND1      NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XND2      NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XND3      NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XND4      NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XND5      NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XNBOFF    NB       SELBB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* PMOS gate line, 2 uA units
* W=8 L=2 keeps 0.1 V or more of saturation margin below F at 1.62 V.
XNPD      VBL      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XPD       VBL      VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPDOFF    VBL      SELB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* fold sources, 8 uA a side
XPFL1     F1       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFL2     F1       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFL3     F1       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFL4     F1       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFR1     F2       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFR2     F2       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFR3     F2       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XPFR4     F2       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* Off, F1 and F2 are held at VDD. Left floating they stayed at up to
* 2.09 V after a turn-off edge.
XF1OFF    F1       SELB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XF2OFF    F2       SELB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* tail, 6 uA
* The tail mirrors a PMOS unit on VBL, so it cannot come up before the
* folds. Mirrored from NB it did, pulled F1 and TAIL to VSS for 0.3 us,
* and the fully inverted input device drew 1.4 mV from RF_BIAS.
XPT       NT       VBL      VDD      VDD  sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
XNTD      NT       NT       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XNTOFF    NT       SELBB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XNT1      TAIL     NT       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XNT2      TAIL     NT       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XNT3      TAIL     NT       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58

* PMOS cascode gate, 1 uA units
* 2 uA x 150 kohm puts F1 and F2 near VDD - 0.3 V, as VXREF in the OTA.
XRPC      VDD      FB       VSS      sky130_fd_pr__res_high_po w=0.35 l=150
XPB1      VPC      VPC      FB       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPB2      VPC      VPC      FB       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XNPC      VPC      NT       VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCOFF    VPC      SELB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* input pair
* pfet_01v8 cannot take 1.05 V at VDD = 1.62 V, and nfet_01v8 needs
* about 0.7 V of gate drive cold. The wide lvt pair runs in weak
* inversion at 3 uA and leaves TAIL 0.08 V at RF_BIAS = 0.45 V (fast).
XINL      F1       RF_BIAS  TAIL     VSS  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
XINR      F2       PAD_SENSE TAIL     VSS  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58

* PMOS cascodes, 5 uA a side
XPCL1     P        VPC      F1       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCL2     P        VPC      F1       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCL3     P        VPC      F1       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCL4     P        VPC      F1       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCL5     P        VPC      F1       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCR1     PAD      VPC      F2       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCR2     PAD      VPC      F2       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCR3     PAD      VPC      F2       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCR4     PAD      VPC      F2       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XPCR5     PAD      VPC      F2       VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58

* NMOS mirror, self-biased cascode
* 5 uA x 44 kohm, about 0.22 V between the cascode and mirror gates
XRSELF    P        N        VSS      sky130_fd_pr__res_high_po w=0.35 l=40
XNCL      N        P        BL       VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XNBL      BL       N        VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XNCR      PAD      P        BR       VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XNBR      BR       N        VSS      VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XPOFF     P        SELBB    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* output capacitor
* About 1.2 pF holds the phase margin above 82 deg on a bare pad, where
* the 30 fF of wire alone gave 23 deg. The tester's 100 pF needs none.
XCOUT     PAD      VSS      sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWPAD     PAD      VSS      30f
CWNB      NB       VSS      10f
CWVBL     VBL      VSS      10f
CWF1      F1       VSS      5f
CWF2      F2       VSS      5f
CWTAIL    TAIL     VSS      5f
CWVPC     VPC      VSS      5f
CWP       P        VSS      5f

.ends espyn_mux

* ----------------------------------------------------------------------
* espyn_dist.spice  PMOS distribution mirror, 3-bit and copy
* ----------------------------------------------------------------------

.subckt espyn_dist VDD VSS IREF CUR2 CUR1 CUR0 X ICOPY VBP

* ----------------------------------------------------------------------
* Input diode, 5 cells
* ----------------------------------------------------------------------
* Every leg repeats one 2 uA cell: unit W=64 L=4 in moderate inversion
* and cascode W=16 L=0.5. With X at VDD - 0.3 V the unit keeps 0.16 to
* 0.18 V and the cascode 0.12 to 0.14 V, both above saturation at every
* corner. The unit area is set by the copy leg, because the production
* trim reads the copy and so passes its error straight to the reference.
* The 5:5 match of copy and diode has a sigma near 0.33% at this size.

XUD1      DM1      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCD1      VBP      IREF     DM1      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD2      DM2      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCD2      VBP      IREF     DM2      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD3      DM3      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCD3      VBP      IREF     DM3      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD4      DM4      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCD4      VBP      IREF     DM4      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD5      DM5      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCD5      VBP      IREF     DM5      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* cascode offset
* The IREF node, where the reference sinks, is the cascode gate line,
* so this drop must stay small to leave the reference its headroom.
* About 11 kohm puts VBPC 0.11 V under VBP at 10 uA.
XRB       VBP      IREF     VSS      sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------
* Cascode gate switches
* ----------------------------------------------------------------------
* A bit leg is turned off by pulling its cascode gates to VDD, so no
* switch sits in series with the legs and eats the 0.3 V at X. L=0.5
* keeps their leakage into the IREF node well under 1 nA when hot.

XNG0      CG0      CUR0     IREF     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPG0      CG0      CUR0     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XNG1      CG1      CUR1     IREF     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPG1      CG1      CUR1     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XNG2      CG2      CUR2     IREF     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPG2      CG2      CUR2     VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Current bit 0, 3 cells
* ----------------------------------------------------------------------
XUB0_1    B0_M1    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB0_1    X        CG0      B0_M1    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB0_2    B0_M2    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB0_2    X        CG0      B0_M2    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB0_3    B0_M3    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB0_3    X        CG0      B0_M3    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Current bit 1, 6 cells
* ----------------------------------------------------------------------
XUB1_1    B1_M1    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_1    X        CG1      B1_M1    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB1_2    B1_M2    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_2    X        CG1      B1_M2    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB1_3    B1_M3    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_3    X        CG1      B1_M3    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB1_4    B1_M4    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_4    X        CG1      B1_M4    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB1_5    B1_M5    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_5    X        CG1      B1_M5    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB1_6    B1_M6    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB1_6    X        CG1      B1_M6    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Current bit 2, 12 cells
* ----------------------------------------------------------------------
XUB2_1    B2_M1    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_1    X        CG2      B2_M1    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_2    B2_M2    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_2    X        CG2      B2_M2    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_3    B2_M3    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_3    X        CG2      B2_M3    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_4    B2_M4    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_4    X        CG2      B2_M4    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_5    B2_M5    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_5    X        CG2      B2_M5    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_6    B2_M6    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_6    X        CG2      B2_M6    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_7    B2_M7    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_7    X        CG2      B2_M7    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_8    B2_M8    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_8    X        CG2      B2_M8    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_9    B2_M9    VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_9    X        CG2      B2_M9    VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_10   B2_M10   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_10   X        CG2      B2_M10   VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_11   B2_M11   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_11   X        CG2      B2_M11   VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUB2_12   B2_M12   VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCB2_12   X        CG2      B2_M12   VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Copy leg, 5 cells
* ----------------------------------------------------------------------
XUK1      KM1      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCK1      ICOPY    IREF     KM1      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUK2      KM2      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCK2      ICOPY    IREF     KM2      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUK3      KM3      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCK3      ICOPY    IREF     KM3      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUK4      KM4      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCK4      ICOPY    IREF     KM4      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XUK5      KM5      VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XCK5      ICOPY    IREF     KM5      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWVBP     VBP      VSS      20f
CWVBPC    IREF     VSS      20f
CWX       X        VSS      10f
CWCG0     CG0      VSS      5f
CWCG1     CG1      VSS      5f
CWCG2     CG2      VSS      5f

.ends espyn_dist

* ----------------------------------------------------------------------
* espyn_hold.spice  Power-up hold of the bias lines
* ----------------------------------------------------------------------

.subckt espyn_hold VDD VSS VBP HOLD
* The hold holds the bias lines from power-up until I_REF reaches 3.6 to
* 4.3 uA, and again when I_REF falls under 1 uA or VDD falls fast below
* its own recent peak. Its sense units have no cascode, so the cell takes
* no cascode gate line.

* ----------------------------------------------------------------------
* Reference sense
* ----------------------------------------------------------------------
* Distribution units, two in series to SENSE and a third from the same
* top unit to DET. SENSE reads the current on a resistor
* of the reference core's own material. SENSE = I x R then follows
* I_REF x R_core, which is near PTAT and has no resistor corner, so the
* trip sits at I_REF of 3.6 to 4.3 uA at every corner and supply.
XSU1      SM       VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XSU2      SENSE    VBP      SM       VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XSU3      DSW      VBP      SM       VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58

* sense resistor, 1.9 + 1.3 Mohm
* HOLD shorts the lower part. Once released, SENSE stands 1.7 times
* higher and XSW cuts the DET branch, so the hold returns only when
* I_REF falls under 1 uA, 120 to 220 mV of VDD below the release.
XRS1      SENSE    RMID     VSS      sky130_fd_pr__res_high_po w=0.35 l=1900
XRS2      RMID     VSS      VSS      sky130_fd_pr__res_high_po w=0.35 l=1300
XSH       RMID     HREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------
* Trip
* ----------------------------------------------------------------------
* DET is high while XCN, gated by SENSE, sinks less than XSU3 sources.
* XSU3 scales with I_REF as the resistor current does, so the trip
* stays near the threshold of XCN, whatever VDD.
XCN       DET      SENSE    VSS      VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* opens once released, to save the branch's current
XSW       DET      DETB     DSW      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* default high with the reference dead
* The stack and the kick keep DET up while VDD rises with XSU3 off. A
* pfet stack is used because its threshold is 0.3 to 0.4 V above that
* of XCN, so at low VDD it outweighs any leak of the sense. It sources
* 0.08 to 0.24 uA, well below XSU3 at the trip.
XLP1      LP1      VSS      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XLP2      LP2      VSS      LP1      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XLP3      LP3      VSS      LP2      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XLP4      DET      VSS      LP3      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCK       VDD      DET      sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ----------------------------------------------------------------------
* Supply dip
* ----------------------------------------------------------------------
* PEAK follows VDD up through XPK and down only by the 5 nA bleed, so
* it keeps VDD's recent peak less one diode drop. XDC, at the same drop,
* carries 128 times its current and outweighs a 40 nA sink 16 times while VDD
* holds.
* When VDD falls about 100 mV below its peak faster than about 3 mV/us,
* XDC turns off, DIPC falls and the hold is re-armed until VDD is back
* within about 100 mV of the peak. The loop cannot follow such a dip,
* and would otherwise raise RF_BIAS while the LNA starves (design review,
* W1). With the reference dead the sinks are off and DIPC stays high.

* bias, one distribution unit into an NMOS diode, 2 uA
XBU       NB       VBP      VDD      VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XBD       NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58

* peak, 5 nA bleed from 2 pF
XPK       PEAK     PEAK     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
XPB       PEAK     NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCPK      PEAK     VSS      sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* compare, 128 units of XPK against a 40 nA sink
XDC       DIPC     PEAK     VDD      VDD  sky130_fd_pr__pfet_01v8 w=128  l=2    ad=37.12  as=37.12  pd=256.58 ps=256.58
XDS       DIPC     NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=4.2  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* DIPB low during a dip
XDIP      DIPN     DIPC     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XDIN      DIPN     DIPC     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XDBP      DIPB     DIPN     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XDBN      DIPB     DIPN     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------
* The first inverter trips low, so DET must fall well below mid-rail,
* and its long pfet limits the current while DET passes through.
XI1P      DETB     DET      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XI1N      DETB     DET      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XI2P      HREF     DETB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XI2N      HREF     DETB     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* HOLD = NAND(DETB, DIPB)
XHPA      HOLD     DETB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XHPB      HOLD     DIPB     VDD      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XHNA      HOLD     DETB     HN       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XHNB      HN       DIPB     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWSM      SM       VSS      5f
CWDSW     DSW      VSS      5f
CWSENSE   SENSE    VSS      10f
CWDET     DET      VSS      5f
CWDETB    DETB     VSS      5f
CWHOLD    HOLD     VSS      30f
CWPEAK    PEAK     VSS      5f
CWDIPC    DIPC     VSS      10f

.ends espyn_hold

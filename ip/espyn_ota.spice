* ----------------------------------------------------------------------
* espyn_ota.spice  Replica loop amplifier
* ----------------------------------------------------------------------

.subckt espyn_ota VDD VSS VLNA SENSE X VG RF_BIAS VBP VBPC CUR2 CUR1 CUR0 HOLD

* ----------------------------------------------------------------------
* Power-down detect
* ----------------------------------------------------------------------
* NOR3, IDLE high at CUR code 0
XDP2      DN1     CUR2    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XDP1      DN2     CUR1    DN1     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XDP0      IDLE    CUR0    DN2     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XDN2      IDLE    CUR2    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XDN1      IDLE    CUR1    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XDN0      IDLE    CUR0    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* enable, NOR(IDLE, HOLD)
XEPA      EM      HOLD    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XEPB      EN      IDLE    EM      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENA      EN      IDLE    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XENB      EN      HOLD    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* power-down, high at code 0 or during the power-up hold
XPDP      PD      EN      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPDN      PD      EN      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Cascode gate switch
* ----------------------------------------------------------------------
* Power-down lifts the cascode gates of every bias cell to VDD, as the
* distribution does for its bit legs, so no switch sits in series with
* the tail and takes its headroom at the slow corner. Sized as the
* distribution's gate switches.
XNG       CG      EN      VBPC    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPG       CG      EN      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Bias cells, 2 uA each
* ----------------------------------------------------------------------
* Unit and cascode are the distribution's mirror cell, instance for
* instance, so the currents hold their ratio to IREF at every corner.

* tail, 3 cells
XTU1      TM1     VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XTC1      TAIL    CG      TM1     VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XTU2      TM2     VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XTC2      TAIL    CG      TM2     VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XTU3      TM3     VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XTC3      TAIL    CG      TM3     VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* sink reference, 1 cell
XRU       RM      VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XRC       NREF    CG      RM      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58

* ----------------------------------------------------------------------
* Sink mirror
* ----------------------------------------------------------------------
* long L for matching
XND       NREF    NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
* holds NREF low with the cells off
XNOFF     NREF    PD      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* sense follower sink, 4 uA
XNS1      SLOW    NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XNS2      SLOW    NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* reference follower sink, 4 uA
XNR1      RLOW    NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XNR2      RLOW    NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* drain reference sink, 2 uA
XNX       VXREF   NREF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Drain reference
* ----------------------------------------------------------------------
* 2 uA x 150 kohm, VXREF = VLNA - 0.3 V. Hung from the LNA's own supply,
* so the replica drain keeps the LNA drain's 0.3 V offset when that
* supply sits off VDD; from VDD it moved the LNA current 0.52% at fast.
XRX       VLNA    VXREF   VSS     sky130_fd_pr__res_high_po w=0.35 l=150

* ----------------------------------------------------------------------
* Level shift followers
* ----------------------------------------------------------------------
* W=2 L=2 at 4 uA runs in moderate inversion, about 0.85 V of shift
* that falls when hot as the pair's source-gate drop does. TAIL then
* keeps VG room up to about 1.1 V at 1.62 V and 85 C (one unit at code
* 7), while the tail cells lose only a few percent at -40 C.
XFS       VDD     SENSE   SLOW    VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XFR       VDD     VXREF   RLOW    VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Input pair and load
* ----------------------------------------------------------------------
* Wide, so the pair runs in weak inversion with the most gm and the
* least source-gate drop. Bulk at TAIL, no body effect.
XPS       NDIODE  SLOW    TAIL    TAIL sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8    as=5.8    pd=40.58 ps=40.58
XPR       VG      RLOW    TAIL    TAIL sky130_fd_pr__pfet_01v8 w=20   l=0.3  ad=5.8    as=5.8    pd=40.58 ps=40.58

* mirror load, long L for gain
XLD       NDIODE  NDIODE  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XLO       VG      NDIODE  VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------
* Cc 1.15 pF puts the crossing near 5 MHz. Rz, about 10 kohm, sits
* near 1/gm of one replica finger at code 1, so the zero stays in the
* left half plane at every code.
XCC       X       CZ      sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRZ       VG      CZ      VSS     sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------
* holds the LNA off at code 0
XVOFF     VG      PD      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* isolation from the LNA decoupling, 100 kohm
XRISO     VG      RF_BIAS VSS     sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
* Cc is drawn with its bottom plate on CZ, away from X. CWCZ stands for
* that plate, which the MIM model leaves out.
CWVG      VG      VSS     20f
CWCZ      CZ      VSS     20f
CWTAIL    TAIL    VSS     5f
CWSLOW    SLOW    VSS     5f
CWRLOW    RLOW    VSS     5f
CWNREF    NREF    VSS     10f
CWCG      CG      VSS     10f

.ends espyn_ota

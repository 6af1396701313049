* ----------------------------------------------------------------------
* espyn_settle.spice  Settling window and RF_BIAS follower
* ----------------------------------------------------------------------

.subckt espyn_settle VDD VSS VG RF_BIAS RF_SENSE VBP VBPC WIDTH3 WIDTH2 WIDTH1 WIDTH0 CUR2 CUR1 CUR0 HOLD WIN
* RF_SENSE is the follower's feedback gate. The top joins it to RF_BIAS;
* it is a port of its own so that a bench can break the follower's loop
* there, as the OTA's SENSE does for the replica loop.

* ----------------------------------------------------------------------
* Edge detect
* ----------------------------------------------------------------------
* Each code bit meets a copy of itself inverted by a slow inverter.
* For 3 to 10 ns after a rising edge both are high and pull EDGEB low,
* and after a falling edge both are low and pull EDGEP high.
* The wired nodes have weak loads only, so they draw current during a
* pulse alone.

* width3
XDPW3     W3L     WIDTH3  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNW3     W3L     WIDTH3  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCW3     VSS     W3L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNW3A    EDGEB   WIDTH3  W3R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNW3B    W3R     W3L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW3A    W3F     WIDTH3  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW3B    EDGEP   W3L     W3F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* width2
XDPW2     W2L     WIDTH2  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNW2     W2L     WIDTH2  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCW2     VSS     W2L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNW2A    EDGEB   WIDTH2  W2R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNW2B    W2R     W2L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW2A    W2F     WIDTH2  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW2B    EDGEP   W2L     W2F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* width1
XDPW1     W1L     WIDTH1  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNW1     W1L     WIDTH1  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCW1     VSS     W1L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNW1A    EDGEB   WIDTH1  W1R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNW1B    W1R     W1L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW1A    W1F     WIDTH1  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW1B    EDGEP   W1L     W1F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* width0
XDPW0     W0L     WIDTH0  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNW0     W0L     WIDTH0  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCW0     VSS     W0L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNW0A    EDGEB   WIDTH0  W0R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNW0B    W0R     W0L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW0A    W0F     WIDTH0  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPW0B    EDGEP   W0L     W0F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* cur2
XDPC2     C2L     CUR2    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNC2     C2L     CUR2    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCC2     VSS     C2L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNC2A    EDGEB   CUR2    C2R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNC2B    C2R     C2L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC2A    C2F     CUR2    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC2B    EDGEP   C2L     C2F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* cur1
XDPC1     C1L     CUR1    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNC1     C1L     CUR1    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCC1     VSS     C1L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNC1A    EDGEB   CUR1    C1R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNC1B    C1R     C1L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC1A    C1F     CUR1    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC1B    EDGEP   C1L     C1F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* cur0
XDPC0     C0L     CUR0    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDNC0     C0L     CUR0    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDCC0     VSS     C0L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRNC0A    EDGEB   CUR0    C0R     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRNC0B    C0R     C0L     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC0A    C0F     CUR0    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFPC0B    EDGEP   C0L     C0F     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* weak loads
XEPU      EDGEB   VSS     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XEND      EDGEP   VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* EDGE, OR(NOT EDGEB, EDGEP)
XEPI      EDGEPB  EDGEP   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENI      EDGEPB  EDGEP   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XEPA      EDGE    EDGEB   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XEPB      EDGE    EDGEPB  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENA      EDGE    EDGEB   EM      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENB      EM      EDGEPB  VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* stretch
* RESET falls 9 to 26 ns after EDGE through a weak pull-up, so RMAX
* always empties. Bit pulses near 1 ns left it partly full at the slow
* corner and cut the window short.
XSTP      STB     EDGE    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSTN      STB     EDGE    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSTC      VSS     STB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRSP      RESET   STB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XRSN      RESET   STB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Window timers
* ----------------------------------------------------------------------
* Three ramps charge from VBP at about 0.125 uA each (W = 4 on the
* distribution's W = 64 unit of 2 uA) and sit at VDD while the window
* is closed, so their sources then carry nothing.
* The charge time follows I_REF, as the OTA's slew does. An edge or
* HOLD empties RMIN and RMAX. RMIN is also emptied while the follower
* slews (FAR), so WIN falls about 0.7 us after the follower last came
* within about 9 mV of VG. RMAX has three times the capacitance and
* ends the window 1.4 to 3 us after the edge whatever FAR does.

* minimum, one MIM unit
XRMINP    RMIN    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XCMIN     RMIN    VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRMINE    RMIN    RESET   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRMINH    RMIN    HOLD    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XRMINF    RMIN    FAR     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* maximum, three MIM units
XRMAXP    RMAX    VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XCMAX1    RMAX    VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCMAX2    RMAX    VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCMAX3    RMAX    VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRMAXE    RMAX    RESET   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XRMAXH    RMAX    HOLD    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* thresholds, L=0.5 to limit the crossing current on a slow ramp
XTMINP    MINB    RMIN    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XTMINN    MINB    RMIN    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XTMAXP    MAXB    RMAX    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XTMAXN    MAXB    RMAX    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WIN, AND(MINB, MAXB): high while both timers sit below their
* thresholds, so WIN falls as soon as either timer charges past its own.
XWPA      WINB    MINB    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWPB      WINB    MAXB    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWNA      WINB    MINB    WM      VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWNB      WM      MAXB    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWP       WIN     WINB    VDD     VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XWN       WIN     WINB    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* hold-over, two MIM units
* The follower stays on for about 1.4 us after WIN falls, while the
* LNA's new cascode lines rise. Their units push charge into RF_BIAS
* as their drains lift, 5 to 12 mV, which R_ISO alone would take
* several microseconds to remove.
XRTLP     RTAIL   VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XCTL1     RTAIL   VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCTL2     RTAIL   VSS     sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRTLN     RTAIL   WIN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTTLP     TLB     RTAIL   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
XTTLN     TLB     RTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------
* Follower enables
* ----------------------------------------------------------------------
* Every enable is derived from the WIN node, so a bench that forces
* WIN high holds the follower on. The output switch closes after the
* bias is up and opens before it falls, because a follower that shut
* down behind a closed switch kicked about 12 mV into C_D. ENDL is EN
* delayed by about 4 ns.
XENPA     ENB     TLB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENNA     ENB     TLB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XENPB     EN      ENB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XENNB     EN      ENB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XEDPA     EDB     EN      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XEDNA     EDB     EN      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XEDC      VSS     EDB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XEDPB     ENDL    EDB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XEDNB     ENDL    EDB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* bias on, OR(EN, ENDL)
XBOPA     BON     ENB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBOPB     BON     EDB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBONA     BON     ENB     BONS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBONB     BONS    EDB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBOPC     BOFF    BON     VDD     VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XBONC     BOFF    BON     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* switch on, AND(EN, ENDL)
XSWPA     SWM     ENB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSWPB     SW      EDB     SWM     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSWNA     SW      ENB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XSWNB     SW      EDB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XSWPC     SWB     SW      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSWNC     SWB     SW      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* FAR, slewing inside WIN: NOR(NOR(CA, CB), NOT WIN)
XWLP      WLB     WIN     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWLN      WLB     WIN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XFRPA     FM      CA      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFRPB     FARB    CB      FM      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFRNA     FARB    CA      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XFRNB     FARB    CB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XFRPC     FN      FARB    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFRPD     FAR     WLB     FN      VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XFRNC     FAR     FARB    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XFRND     FAR     WLB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Follower bias
* ----------------------------------------------------------------------
* one distribution cell, 2 uA, off with its cascode gate at VDD
XBU       BM      VBP     VDD     VDD  sky130_fd_pr__pfet_01v8 w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58
XBC       NB      CG      BM      VDD  sky130_fd_pr__pfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58
XBNG      CG      BON     VBPC    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XBPG      CG      BON     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58
XBND      NB      NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XBOFF     NB      BOFF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* tail, 3 units, 6 uA
XTAIL1    TAIL    NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL2    TAIL    NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XTAIL3    TAIL    NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------
* A symmetrical OTA with its output on C_D, so C_D is its dominant
* pole and it needs no compensation. Each output side is 8 units of
* its mirror, 24 uA at rest and up to 48 uA (2.4 V/us into C_D) in a
* slew. The pair is lvt and wide (weak inversion), which keeps about
* 0.17 V on the tail at VG = 0.52 V (fast). The lvt loads keep the
* pair drains above its source at VG = 1.06 V (ss, 1.62 V).
* It leaves RF_BIAS 3.3 mV from VG at one sigma when the window shuts
* (20 samples, WIDTH 15, CUR 1, tt), 2.6 mV of it from its mirrors.
* Larger pairs and longer mirrors cut that to 0.9 to 1.6 mV but slowed
* it, so that code steps overshot or its own margin fell under 55
* degrees at slow_hot (design notes, section 10.2).
XIN1      D1      VG      TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
XIN2      D2      RF_SENSE TAIL    VSS  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
XLD1      D1      D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XLD2      D2      D2      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XLOFF1    D1      BON     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XLOFF2    D2      BON     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XLC3      D3      D2      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XND3      D3      D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XNOFF3    D3      BOFF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* pull-up
XUP1      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP2      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP3      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP4      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP5      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP6      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP7      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XUP8      OUTI    D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58

* pull-down
XDN1      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN2      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN3      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN4      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN5      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN6      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN7      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XDN8      OUTI    D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* output switch
* The lvt pull-up leaks nanoamperes when hot, and 0.17 nA through
* R_ISO already moves the LNA current by 0.05%. The switch opens OUTI
* from RF_BIAS, and L=0.5 keeps its own leakage in the picoamperes.
XSWN      OUTI    SW      RF_BIAS VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XSWP      OUTI    SWB     RF_BIAS VDD  sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Slew detect
* ----------------------------------------------------------------------
* CA is high while the VG side carries more than the RF_BIAS side by
* more than the offset current of four stacked tail units (about
* 0.5 uA), CB for the opposite sign, which flags 7 to 11 mV between
* VG and RF_BIAS over the corners.
XKC1      DC1     D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKD1      DC1     DC1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XKOFF1    DC1     BOFF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* VG side high
XKUA      CA      D1      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKDA      CA      D3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XKEA1     CA      NB      EA1     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEA2     EA1     NB      EA2     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEA3     EA2     NB      EA3     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEA4     EA3     NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKOFFA    CA      BOFF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* RF_BIAS side high
XKUB      CB      D2      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKDB      CB      DC1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XKEB1     CB      NB      EB1     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEB2     EB1     NB      EB2     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEB3     EB2     NB      EB3     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKEB4     EB3     NB      VSS     VSS  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
XKOFFB    CB      BOFF    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWEDGEB   EDGEB   VSS     15f
CWEDGEP   EDGEP   VSS     15f
CWRESET   RESET   VSS     10f
CWWIN     WIN     VSS     20f
CWBON     BON     VSS     10f
CWBOFF    BOFF    VSS     10f
CWD1      D1      VSS     10f
CWD3      D3      VSS     10f
CWOUTI    OUTI    VSS     10f
CWTAIL    TAIL    VSS     5f
CWNB      NB      VSS     10f
CWCG      CG      VSS     5f

.ends espyn_settle

* ----------------------------------------------------------------------
* espyn_replica.spice  LNA replica bank, 1:50
* ----------------------------------------------------------------------

.subckt espyn_replica VDD VSS VLNA VG X WIDTH3 WIDTH2 WIDTH1 WIDTH0 WIN CAS3 CAS2 CAS1 CAS0

* ----------------------------------------------------------------------
* Finger bank
* ----------------------------------------------------------------------
* One instance pair per LNA finger, never merged, so layout and
* extraction see the same finger as the LNA. X sits at VDD - 0.3 V, the
* LNA drain near VDD, and the cascode passes enough of that difference
* to leave about 1.3% more current in each LNA finger.

* fixed unit
XIN0      MID0    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS0     X       VLNA    MID0    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* group 0
XIN1      MID1    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS1     X       CR0     MID1    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* group 1
XIN2      MID2    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS2     X       CR1     MID2    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN3      MID3    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS3     X       CR1     MID3    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* group 2
XIN4      MID4    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS4     X       CR2     MID4    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN5      MID5    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS5     X       CR2     MID5    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN6      MID6    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS6     X       CR2     MID6    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN7      MID7    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS7     X       CR2     MID7    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* group 3
XIN8      MID8    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS8     X       CR3     MID8    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN9      MID9    VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS9     X       CR3     MID9    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN10     MID10   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS10    X       CR3     MID10   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN11     MID11   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS11    X       CR3     MID11   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN12     MID12   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS12    X       CR3     MID12   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN13     MID13   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS13    X       CR3     MID13   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN14     MID14   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS14    X       CR3     MID14   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN15     MID15   VG      S       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCAS15    X       CR3     MID15   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------
* Source degeneration
* ----------------------------------------------------------------------
* Metal 1, not poly, so the 60 ohm (50 x the LS coil's 1.2 ohm) tracks
* the coil's metal over temperature. The kit trims about 40 nm off the
* drawn width, which gives 60 ohm at 27 C from 446 squares.
RREP      S       VSS     sky130_fd_pr__res_generic_m1 w=0.5 l=223

* ----------------------------------------------------------------------
* Cascode gate drivers
* ----------------------------------------------------------------------
* The replica's own cascode line CRk follows WIDTHk at once. The LNA's
* line CASk turns off at once too, but turns on only once the settling
* window (WIN, from espyn_settle) that its own edge opened has closed,
* so the LNA's new units see RF_BIAS already at the new VG. A latch per
* bit holds the line on through later windows and is cleared by the
* bit alone.
*
* CRk rises within a nanosecond of WIDTHk while WIN takes a few
* nanoseconds to rise, so the latch is set from a copy of the bit
* delayed by about 40 ns (WDk), never from the bit itself.
*
* The pull-up of each CASk driver is weak and lets the line rise in
* about 0.35 us at tt, because a step of the LNA current in a few ns
* rings the drain coil and overshoots. The pull-down stays strong.

* window closed
XWP       WINB    WIN     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XWN       WINB    WIN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* width bit 0
XBP0A     WB0     WIDTH0  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN0A     WB0     WIDTH0  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP0B     CR0     WB0     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN0B     CR0     WB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* set delay
XDP0      WD0     WB0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDN0      WD0     WB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCD0      WD0     VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch, QBk = NOT(Qk OR (WDk AND WINB)), Qk = NOR(WBk, QBk)
* WINB sits on top of the stack. With WDk on top, the stack node,
* left at VSS and floating once WIN rose, shared its charge with QBk
* as WDk rose and flipped the latch inside the window.
XQP0A     QU0     Q0      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP0B     QB0     WD0     QU0     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP0C     QB0     WINB    QU0     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN0A     QB0     Q0      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN0B     QB0     WINB    QS0     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN0C     QS0     WD0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQP0D     QN0     WB0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP0E     Q0      QB0     QN0     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN0D     Q0      WB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN0E     Q0      QB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and Qk are both high
XGP0A     CN0     CR0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP0B     CN0     Q0      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN0A     CN0     CR0     GS0     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN0B     GS0     Q0      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP0C     CAS0    CN0     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN0C     CAS0    CN0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 1
XBP1A     WB1     WIDTH1  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN1A     WB1     WIDTH1  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP1B     CR1     WB1     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN1B     CR1     WB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* set delay
XDP1      WD1     WB1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDN1      WD1     WB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCD1      WD1     VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch, QBk = NOT(Qk OR (WDk AND WINB)), Qk = NOR(WBk, QBk)
* WINB sits on top of the stack. With WDk on top, the stack node,
* left at VSS and floating once WIN rose, shared its charge with QBk
* as WDk rose and flipped the latch inside the window.
XQP1A     QU1     Q1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP1B     QB1     WD1     QU1     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP1C     QB1     WINB    QU1     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN1A     QB1     Q1      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN1B     QB1     WINB    QS1     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN1C     QS1     WD1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQP1D     QN1     WB1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP1E     Q1      QB1     QN1     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN1D     Q1      WB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN1E     Q1      QB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and Qk are both high
XGP1A     CN1     CR1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP1B     CN1     Q1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN1A     CN1     CR1     GS1     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN1B     GS1     Q1      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP1C     CAS1    CN1     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN1C     CAS1    CN1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 2
XBP2A     WB2     WIDTH2  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN2A     WB2     WIDTH2  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP2B     CR2     WB2     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN2B     CR2     WB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* set delay
XDP2      WD2     WB2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDN2      WD2     WB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCD2      WD2     VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch, QBk = NOT(Qk OR (WDk AND WINB)), Qk = NOR(WBk, QBk)
* WINB sits on top of the stack. With WDk on top, the stack node,
* left at VSS and floating once WIN rose, shared its charge with QBk
* as WDk rose and flipped the latch inside the window.
XQP2A     QU2     Q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP2B     QB2     WD2     QU2     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP2C     QB2     WINB    QU2     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN2A     QB2     Q2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN2B     QB2     WINB    QS2     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN2C     QS2     WD2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQP2D     QN2     WB2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP2E     Q2      QB2     QN2     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN2D     Q2      WB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN2E     Q2      QB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and Qk are both high
XGP2A     CN2     CR2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP2B     CN2     Q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN2A     CN2     CR2     GS2     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN2B     GS2     Q2      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP2C     CAS2    CN2     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN2C     CAS2    CN2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 3
XBP3A     WB3     WIDTH3  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN3A     WB3     WIDTH3  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP3B     CR3     WB3     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN3B     CR3     WB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* set delay
XDP3      WD3     WB3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDN3      WD3     WB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCD3      WD3     VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* latch, QBk = NOT(Qk OR (WDk AND WINB)), Qk = NOR(WBk, QBk)
* WINB sits on top of the stack. With WDk on top, the stack node,
* left at VSS and floating once WIN rose, shared its charge with QBk
* as WDk rose and flipped the latch inside the window.
XQP3A     QU3     Q3      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP3B     QB3     WD3     QU3     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP3C     QB3     WINB    QU3     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN3A     QB3     Q3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN3B     QB3     WINB    QS3     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN3C     QS3     WD3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQP3D     QN3     WB3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQP3E     Q3      QB3     QN3     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XQN3D     Q3      WB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XQN3E     Q3      QB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and Qk are both high
XGP3A     CN3     CR3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP3B     CN3     Q3      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN3A     CN3     CR3     GS3     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN3B     GS3     Q3      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP3C     CAS3    CN3     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN3C     CAS3    CN3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWVG      VG      VSS     10f
CWX       X       VSS     10f
CWS       S       VSS     15f
CWCR0     CR0     VSS     5f
CWCR1     CR1     VSS     5f
CWCR2     CR2     VSS     10f
CWCR3     CR3     VSS     15f
CWCAS0    CAS0    VSS     20f
CWCAS1    CAS1    VSS     20f
CWCAS2    CAS2    VSS     20f
CWCAS3    CAS3    VSS     20f

.ends espyn_replica

* ----------------------------------------------------------------------
* espyn_replica.spice  LNA replica bank, 1:50
* ----------------------------------------------------------------------

.subckt espyn_replica VDD VSS VLNA VG X WIDTH3 WIDTH2 WIDTH1 WIDTH0 WIN CAS3 CAS2 CAS1 CAS0
.param ldelay = 2000  wdelay = 50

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
* line CASk turns off at once too, but turns on only after DLk has
* charged through RDk and CDk to the threshold of the long inverter,
* so the LNA's new units see RF_BIAS already moved by the loop. RDk and
* CDk are the same res_high_po and MIM as R_ISO and C_D, so the delay
* tracks their time constant over the corners.
*
* The pull-up of each CASk driver is weak and lets the line rise in
* about 0.35 us at tt, because a step of the LNA current in a few ns
* rings the drain coil and overshoots. The pull-down stays strong.

* width bit 0
XBP0A     WB0     WIDTH0  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN0A     WB0     WIDTH0  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP0B     CR0     WB0     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN0B     CR0     WB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* turn-on delay
XDP0      PU0     WB0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRD0      PU0     DL0     VSS     sky130_fd_pr__res_high_po w=0.35 l={ldelay}
XCD0      DL0     VSS     sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
XDN0      DL0     WB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTP0A     TB0     DL0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN0A     TB0     DL0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XTP0B     TD0     TB0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN0B     TD0     TB0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and TDk are both high
XGP0A     CN0     CR0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP0B     CN0     TD0     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN0A     CN0     CR0     GS0     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN0B     GS0     TD0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP0C     CAS0    CN0     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN0C     CAS0    CN0     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 1
XBP1A     WB1     WIDTH1  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN1A     WB1     WIDTH1  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP1B     CR1     WB1     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN1B     CR1     WB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* turn-on delay
XDP1      PU1     WB1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRD1      PU1     DL1     VSS     sky130_fd_pr__res_high_po w=0.35 l={ldelay}
XCD1      DL1     VSS     sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
XDN1      DL1     WB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTP1A     TB1     DL1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN1A     TB1     DL1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XTP1B     TD1     TB1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN1B     TD1     TB1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and TDk are both high
XGP1A     CN1     CR1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP1B     CN1     TD1     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN1A     CN1     CR1     GS1     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN1B     GS1     TD1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP1C     CAS1    CN1     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN1C     CAS1    CN1     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 2
XBP2A     WB2     WIDTH2  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN2A     WB2     WIDTH2  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP2B     CR2     WB2     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN2B     CR2     WB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* turn-on delay
XDP2      PU2     WB2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRD2      PU2     DL2     VSS     sky130_fd_pr__res_high_po w=0.35 l={ldelay}
XCD2      DL2     VSS     sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
XDN2      DL2     WB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTP2A     TB2     DL2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN2A     TB2     DL2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XTP2B     TD2     TB2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN2B     TD2     TB2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and TDk are both high
XGP2A     CN2     CR2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP2B     CN2     TD2     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN2A     CN2     CR2     GS2     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN2B     GS2     TD2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBP2C     CAS2    CN2     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBN2C     CAS2    CN2     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* width bit 3
XBP3A     WB3     WIDTH3  VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN3A     WB3     WIDTH3  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XBP3B     CR3     WB3     VLNA    VLNA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XBN3B     CR3     WB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* turn-on delay
XDP3      PU3     WB3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XRD3      PU3     DL3     VSS     sky130_fd_pr__res_high_po w=0.35 l={ldelay}
XCD3      DL3     VSS     sky130_fd_pr__cap_mim_m3_1 w={wdelay} l={wdelay}
XDN3      DL3     WB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTP3A     TB3     DL3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN3A     TB3     DL3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XTP3B     TD3     TB3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTN3B     TD3     TB3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* LNA line, on when CRk and TDk are both high
XGP3A     CN3     CR3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGP3B     CN3     TD3     VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN3A     CN3     CR3     GS3     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XGN3B     GS3     TD3     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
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

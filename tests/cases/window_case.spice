* window_case.spice  Known currents and window signals for the window and
* brownout benches' measurements
* Deliberate test case. ILNA is a PWL current that the test writes; the
* bench top's reference meter (v.xb.viref) carries {iref}, and WIN, HOLD,
* VG and RF_BIAS are PWL voltages on the nodes that the benches read.
.subckt meters NIREF
VIREF     NIREF   0       0
RWIN      WIN     0       1
IWIN      0       WIN     PWL({win})
RHOLD     HOLD    0       1
IHOLD     0       HOLD    PWL({hold})
RVG       VG      0       1
IVG       0       VG      0.6
.ends
XB        NIREF   meters
IREF      0       NIREF   {iref}
ILNA      0       NL      PWL({ilna})
RL        NL      0       1
IRF       0       RF_BIAS PWL({rf})
RRF       RF_BIAS 0       1
.control
tran 10n {stop}
let ilna = v(nl)
* MEASUREMENT
.endc
.end

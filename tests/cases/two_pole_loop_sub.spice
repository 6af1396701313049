* two_pole_loop_sub.spice  Known two-pole loops on the follower's and the
* pad buffer's probe points
* Deliberate test case. The same loop as two_pole_loop.spice is built
* twice, once from the follower's feedback gate (xbench.rf_sense) to
* RF_BIAS with gain {gainrf}, once from the pad buffer's (xbench.pad_sense)
* to PAD with gain {gainpad}. Their 0 V probe sources sit in a subcircuit
* instance XBENCH with the driven node on plus, as in the bench top, so
* the block's sign handling is what the test checks. The probe block of
* benches/loop.spice is spliced in at the MEASUREMENT line, with probe
* {probe} chosen.
.subckt probe_points RF_BIAS PAD
VRFSENSE  RF_BIAS RF_SENSE  0
VPADSENSE PAD     PAD_SENSE 0
RKEEPRF   RF_SENSE  0 1e15
RKEEPPAD  PAD_SENSE 0 1e15
.ends
XBENCH    RF_BIAS PAD probe_points

G1        0       N1      xbench.rf_sense 0 0.5m
R1        N1      0       100k
C1        N1      0       100p
G2        RF_BIAS 0       N1      0       {gainrf}
R2        RF_BIAS 0       20k
C2        RF_BIAS 0       1p
RIN       xbench.rf_sense 0 50k
CIN       xbench.rf_sense 0 0.5p

G3        0       N3      xbench.pad_sense 0 0.5m
R3        N3      0       100k
C3        N3      0       100p
G4        PAD     0       N3      0       {gainpad}
R4        PAD     0       20k
C4        PAD     0       1p
RIN2      xbench.pad_sense 0 50k
CIN2      xbench.pad_sense 0 0.5p

IRFPROBE  0       RF_BIAS dc 0 ac 0
IPADPROBE 0       PAD     dc 0 ac 0
VPROBE    SENSE   X       dc 0 ac 0
IPROBE    0       X       dc 0 ac 0
RSENSE    SENSE   0       1k
RX        X       0       1k
.options keepopinfo
.control
set noaskquit
op
set previous = $curplot
set failed = 0
set worst = 999
set worstlow = 999
set followerworst = 999
set bufferworst = 999
set followercount = 0
set buffercount = 0
set tieworst = 0
set test = window
set width = 0
set current = 1
set pass = 4
set probe = {probe}
alter @vprobe[acmag] = 0
alter @v.xbench.vrfsense[acmag] = 0
alter @v.xbench.vpadsense[acmag] = 0
* MEASUREMENT
echo "follower_pm_deg = $followerworst"
echo "buffer_pm_deg = $bufferworst"
echo "follower_count = $followercount"
echo "buffer_count = $buffercount"
echo "failed = $failed"
.endc
.end

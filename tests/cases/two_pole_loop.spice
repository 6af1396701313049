* two_pole_loop.spice  Known two-pole loop for the Tian probe code
* Deliberate test case. The loop gain is G1 Z1 G2 (Z2 || ZIN) with ideal
* sources, so its margin is known in closed form. The probe block of
* benches/loop.spice is spliced in at the MEASUREMENT line, with the
* replica loop's probe (0) chosen.
G1        0       N1      SENSE   0       0.5m
R1        N1      0       100k
C1        N1      0       100p
G2        X       0       N1      0       {gain2}
R2        X       0       20k
C2        X       0       1p
RIN       SENSE   0       50k
CIN       SENSE   0       0.5p
VPROBE    SENSE   X       dc 0 ac 1
IPROBE    0       X       dc 0 ac 0
* The window's and the hold-over timer's ties, as the loop bench names
* them, with known currents drawn through them: {iwin} through WINB's
* tie to VDD and {itail} through the timer's tie to VDD.
VDD       VDD     0       1.8
RWINTIE   xbench.xsettle.winb VDD 1
IWIN      xbench.xsettle.winb 0 {iwin}
RTLTIE    xbench.xsettle.rtail VDD 1
ITAIL     xbench.xsettle.rtail 0 {itail}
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
set test = 0
set width = 0
set current = 1
set pass = 0
set probe = 0
alter @vprobe[acmag] = 0
* MEASUREMENT
echo "pm_deg = $worst"
echo "loop_gain_db = $worstlow"
echo "failed = $failed"
echo "tie_na = $tieworst"
.endc
.end

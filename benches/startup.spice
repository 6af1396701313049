* startup.spice  Supply ramp start-up of the whole circuit

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
.include benches/espyn_bench.spice
.include benches/lna_core.spice

.param tramp = {ramp}

* values for the control block
VPVDD     PVDD    0       {vdd}
VPRAMP    PRAMP   0       {tramp}

* supply ramp, shared with the LNA
VSUP      SUPPLY  0       PWL(0 0 {tramp} {vdd})
RSUP      SUPPLY  VDD     0.5
VLNA      VLNAIN  0       PWL(0 0 {tramp} {vdd})
RLNA      VLNAIN  VLNA    0.5
CDEC      VDD     0       100p

* codes from the same supply: TRIM 16, WIDTH 15, CUR 7, TEST 01
RT4       VDD     TRIM4   1k
RT3       0       TRIM3   1k
RT2       0       TRIM2   1k
RT1       0       TRIM1   1k
RT0       0       TRIM0   1k
RW3       VDD     WIDTH3  1k
RW2       VDD     WIDTH2  1k
RW1       VDD     WIDTH1  1k
RW0       VDD     WIDTH0  1k
RC2       VDD     CUR2    1k
RC1       VDD     CUR1    1k
RC0       VDD     CUR0    1k
RS1       0       TEST1   1k
RS0       VDD     TEST0   1k

* pad held at 0.9 V
VPAD      PADSRC  0       0.9
RPAD      PADSRC  PAD     1k
CPAD      PAD     0       100p

XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

* The operating point only gives the programmed current. In DC no code
* edge exists, so WIN is low, and RWINTIE holds it there for the
* operating point through a tie of WINB, the input of WIN's driver, to
* VDD, because with the window's timers free gmin and source stepping
* can find no operating point, and the transient one that ngspice falls
* back to can hold the reference at zero. The ramp lifts both ties.
RWINTIE   xb.xsettle.winb  VDD       1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xb.xsettle.rtail VDD 1

.control
save i(vlna) i(v.xb.vivlna) i(v.xb.viref) v(pvdd) v(pramp) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)
set tieworst = 0

* programmed current from the settled operating point
op
let tstop = v(pramp) + 250u
let tsettle = v(pramp) + 50u
let tearly = tsettle - 1u
let tavg = tstop - 10u
let tmax = 20n + v(pramp) / 5000
set vdd_set = $&v(pvdd)
set tstop = $&tstop
set tsettle = $&tsettle
set tearly = $&tearly
set tavg = $&tavg
set tmax = $&tmax
dc vsup $vdd_set $vdd_set 1 vlna $vdd_set $vdd_set 1
let iref_op = i(v.xb.viref)
if iref_op < 5e-6
  echo "startup: operating point has no reference current"
  quit 1
end
let iprog = 50 * 0.6 * 7 * iref_op
set iprog = $&iprog
* current in the window and hold-over ties (1 ohm each), in nA
let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
if tiehold > tie
  let tie = tiehold
end
if tie > $tieworst
  set tieworst = "$&tie"
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "startup: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end

* ramp from every node at zero, with WIN free
alter rwintie = 1e12
alter rtltie = 1e12
* The largest step grows with the ramp (220 ns for 1 ms), because a
* 20 ns step over the whole slow ramp cost most of the bench's time.
tran 20n $tstop 0 $tmax uic
let ilna = -i(vlna) - i(v.xb.vivlna)
* averaged over the microsecond before the 50 us point, to read through
* the coils' numerical ringing without crediting later settling
meas tran i_settle avg ilna from=$tearly to=$tsettle
meas tran i_final avg ilna from=$tavg to=$tstop
let settle = 100 * abs(i_settle / i_final - 1)
let final = 100 * abs(i_final / $iprog - 1)
echo "settle_error_pct = $&settle"
echo "final_error_pct = $&final"

* ramp peak
* Largest LNA current from the start of the ramp to the 50 us point,
* against the programmed value. A current of the programmed size but
* the wrong sign is a metering error, and the run stops. An LNA that
* never reaches half the programmed value is a failed start-up, which
* startup_final fails; the peak is still printed, so that row fails as
* a figure and not as a run with no figures.
let tlast = time[length(time) - 1]
if tlast < $tsettle
  echo "startup: transient stopped at $&tlast s, no ramp peak"
  quit 1
end
let programmed = $iprog
if programmed <= 0
  echo "startup: no programmed current for the ramp peak"
  quit 1
end
meas tran i_peak max ilna from=0 to=$tsettle
let ilna_size = abs(ilna)
meas tran i_size max ilna_size from=0 to=$tsettle
let peak = i_peak / programmed
if peak < 0.5 and i_size >= 0.5 * programmed
  echo "startup: the LNA current reaches $&i_size A only with the wrong sign, against the programmed $&programmed A"
  quit 1
end
if peak < 0.5
  echo "startup: the LNA peak $&i_peak A stays under half the programmed $&programmed A, so the circuit did not start"
end
echo "ramp_peak = $&peak"

* curves on 2001 even steps
let ramp = $tstop - 250u
set ramp = $&ramp
set tranplot = $curplot
setplot new
let t = vector(2001)*$tstop/2000
setscale t
let ilna = interpolate({$tranplot}.ilna)
let vdd = interpolate({$tranplot}.v(vdd))
echo "# ramp $ramp" > startup_curve.dat
echo "# programmed $iprog" >> startup_curve.dat
echo "# columns time ilna vdd" >> startup_curve.dat
set wr_singlescale
set appendwrite
wrdata startup_curve.dat ilna vdd
.endc
.end

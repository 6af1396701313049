* ----------------------------------------------------------------------
* supply_split.spice  LNA current with its own supply off VDD
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* Direct Newton fails here and costs about 1 s an operating point
* before gmin stepping takes over, so start with gmin stepping.
* KLU takes about a quarter less time an operating point than Sparse.
* The tight reltol lands each continued sweep point as close to its root
* as a fresh operating point.
.options noopiter klu reltol=1e-5

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

* ----------------------------------------------------------------------
* Code pins, 1 kohm each
* ----------------------------------------------------------------------
* TRIM = 16 and TEST = 00. The .control loop sets WIDTH and CUR.
VTRIM4    TRIM4S  0       {vdd}
VTRIM3    TRIM3S  0       0
VTRIM2    TRIM2S  0       0
VTRIM1    TRIM1S  0       0
VTRIM0    TRIM0S  0       0
VWIDTH3   WIDTH3S 0       0
VWIDTH2   WIDTH2S 0       0
VWIDTH1   WIDTH1S 0       0
VWIDTH0   WIDTH0S 0       0
VCUR2     CUR2S   0       0
VCUR1     CUR1S   0       0
VCUR0     CUR0S   0       0
VTEST1    TEST1S  0       0
VTEST0    TEST0S  0       0

RTRIM4    TRIM4S  TRIM4   1k
RTRIM3    TRIM3S  TRIM3   1k
RTRIM2    TRIM2S  TRIM2   1k
RTRIM1    TRIM1S  TRIM1   1k
RTRIM0    TRIM0S  TRIM0   1k
RWIDTH3   WIDTH3S WIDTH3  1k
RWIDTH2   WIDTH2S WIDTH2  1k
RWIDTH1   WIDTH1S WIDTH1  1k
RWIDTH0   WIDTH0S WIDTH0  1k
RCUR2     CUR2S   CUR2    1k
RCUR1     CUR1S   CUR1    1k
RCUR0     CUR0S   CUR0    1k
RTEST1    TEST1S  TEST1   1k
RTEST0    TEST0S  TEST0   1k

* ----------------------------------------------------------------------
* Circuit, LNA and pad meter
* ----------------------------------------------------------------------
XBENCH    VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
* In DC no code edge exists, so WIN is low. This tie holds WINB, the
* input of WIN's driver, at VDD, so WIN's own driver holds it low,
* because with the window's timers free gmin and source stepping can
* find no operating point and fall back to a transient one. A tie on
* WIN itself took the driver's off leakage (9 nA at 85 C), where this
* one carries only what the window logic drives into WINB.
RWINTIE   xbench.xsettle.winb VDD 1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xbench.xsettle.rtail VDD 1
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core
RPAD      PAD     0       10meg

.control
set noaskquit

* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2
let supply = @vdd[dc]
set failed = 0
set worst = 0
set tieworst = 0

* ----------------------------------------------------------------------
* LNA supply sweep at four codes
* ----------------------------------------------------------------------
* VLNA runs from VDD - 100 mV to VDD + 50 mV in 50 mV steps, so the third
* point is VLNA = VDD. Every point must keep X on VXREF, RF_BIAS on VG
* and a live reference, as in the lna bench.
let low = supply - 0.1
let high = supply + 0.05
set low = "$&low"
set high = "$&high"
foreach width 0 15
  foreach current 1 7
    let level = floor($width/8)*supply
    alter vwidth3 dc = $&level
    let level = (floor($width/4) - 2*floor($width/8))*supply
    alter vwidth2 dc = $&level
    let level = (floor($width/2) - 2*floor($width/4))*supply
    alter vwidth1 dc = $&level
    let level = ($width - 2*floor($width/2))*supply
    alter vwidth0 dc = $&level
    let level = floor($current/4)*supply
    alter vcur2 dc = $&level
    let level = (floor($current/2) - 2*floor($current/4))*supply
    alter vcur1 dc = $&level
    let level = ($current - 2*floor($current/2))*supply
    alter vcur0 dc = $&level
    dc vlna $low $high 0.05
    if length(v(x)) < 4
      echo "supply_split: sweep stopped at WIDTH=$width CUR=$current"
      let count = $failed + 1
      set failed = "$&count"
    else
      let regulation = vecmax(abs(v(x) - v(xbench.xota.vxref)))
      let lag = vecmax(abs(v(rf_bias) - v(xbench.vg)))
      let iref = vecmin(i(v.xbench.viref))
      * current in the window and hold-over ties (1 ohm each), in nA
      let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
      let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
      if tiehold > tie
        let tie = tiehold
      end
      if tie > $tieworst
        set tieworst = "$&tie"
      end
      if regulation > 0.05 or lag > 1e-5 or iref < 1u
        echo "supply_split: no reference, loop out of regulation or RF_BIAS unsettled at WIDTH=$width CUR=$current"
        let count = $failed + 1
        set failed = "$&count"
      else
        let ilna = -i(vlna) - i(v.xbench.vivlna)
        echo "supply_split: WIDTH=$width CUR=$current, LNA $&ilna A"

        * split error
        if length(ilna) <> 4 or ilna[2] <= 0
          echo "supply_split: no LNA current at VLNA = VDD"
          quit 1
        end
        let split = vecmax(100*abs(ilna/ilna[2] - 1))
        echo "split point: $&split %"
        if split > $worst
          set worst = "$&split"
        end
        * end of split error
      end
    end
    destroy all
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $failed > 0
  echo "supply_split: $failed sweeps failed, no figure"
  quit 1
end
echo "split_error_pct = $worst"

* ----------------------------------------------------------------------
* VLNA step at WIDTH 15, CUR 7
* ----------------------------------------------------------------------
* VLNA steps from VDD - 100 mV to VDD + 50 mV in 1 us, from 1 us on. No
* code edge comes with it, so the window stays shut, WINB and the
* hold-over timer keep their ties, and the tie check below would show
* the window logic trying to open it. The settling time runs from the
* start of the step to the last 10 ns sample outside 3% of the final
* current (the mean of the last 2 us), on the current averaged over
* 200 ns, which removes the coils' ringing, as in the function bench.
alter vwidth3 dc = supply
alter vwidth2 dc = supply
alter vwidth1 dc = supply
alter vwidth0 dc = supply
alter vcur2 dc = supply
alter vcur1 dc = supply
alter vcur0 dc = supply
let start = supply - 0.1
let finish = supply + 0.05
alter @vlna[pwl] = [ 0 $&start 1u $&start 2u $&finish 20u $&finish ]
save i(vlna) i(v.xbench.vivlna) v(xbench.xsettle.winb) v(xbench.xsettle.rtail) v(vdd)
tran 10n 20u
let tlast = time[length(time) - 1]
if tlast < 19.99u
  echo "supply_split: VLNA step stopped at $&tlast s, no figure"
  quit 1
end
let ilna = -i(vlna) - i(v.xbench.vivlna)
* current in the window and hold-over ties (1 ohm each), in nA
let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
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
  echo "supply_split: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
set stepplot = $curplot
setplot new
set gridplot = $curplot
let t = vector(2001)*10n
setscale t
let raw = interpolate({$stepplot}.ilna)
let total = integ(raw)
let last = length(total) - 1
let smooth = (total[20, last] - total[0, last - 20])/200n
let ending = mean(raw[1800, 2000])
if ending < 1m
  echo "supply_split: LNA not biased after the VLNA step"
  quit 1
end
let window = smooth[90, last - 20]
let since = t[100, last - 10] - t[100]
let settle = 1e6*vecmax((abs(window - ending) gt 0.03*ending)*since)
let peak = vecmax(abs(window/ending - 1))*100
echo "VLNA step: final $&ending A, largest error $&peak %"
echo "vlna_step_settle_us = $&settle"
.endc

.end

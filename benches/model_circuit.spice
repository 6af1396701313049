* ----------------------------------------------------------------------
* model_circuit.spice  Whole circuit at the model's codes
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include benches/lna_core.spice
.include benches/espyn_bench.spice

* Direct Newton fails here and costs about 1 s an operating point
* before gmin stepping takes over, so start with gmin stepping.
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu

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
option numdgt=10

* Only the vectors read below are kept, because a plot of every node
* costs about a quarter of each operating point.
save i(vlna) i(v.xbench.vivlna) i(v.xbench.viref) v(x) v(xbench.xota.vxref) v(rf_bias) v(xbench.vg) v(vdd) v(xbench.xsettle.winb) v(xbench.xsettle.rtail)

let supply = @vdd[dc]
set supply = "$&supply"
set previous = $curplot
set tieworst = 0

* ----------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------
* A point without a new operating point, with X off VXREF or RF_BIAS
* behind VG prints no line, so the model bench finds it missing.
foreach current @CURRENTS@
  foreach width 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = floor($width/8)*$supply
    alter vwidth3 dc = $&level
    let level = (floor($width/4) - 2*floor($width/8))*$supply
    alter vwidth2 dc = $&level
    let level = (floor($width/2) - 2*floor($width/4))*$supply
    alter vwidth1 dc = $&level
    let level = ($width - 2*floor($width/2))*$supply
    alter vwidth0 dc = $&level
    let level = floor($current/4)*$supply
    alter vcur2 dc = $&level
    let level = (floor($current/2) - 2*floor($current/4))*$supply
    alter vcur1 dc = $&level
    let level = ($current - 2*floor($current/2))*$supply
    alter vcur0 dc = $&level
    op
    * A point whose gmin stepping failed falls back to a transient
    * operating point, which leaves RF_BIAS behind VG. Such a point is
    * solved once more along another gmin path.
    if abs(v(rf_bias) - v(xbench.vg)) > 1e-5
      set failedplot = $curplot
      option gminfactor=3
      op
      option gminfactor=10
      strcmp same $curplot $failedplot
      if $same = 0
        destroy $failedplot
      end
    end
    strcmp same $curplot $previous
    if $same = 0
      echo "model_circuit: no operating point at WIDTH=$width CUR=$current"
    else
      set previous = $curplot
      * current in the window and hold-over ties (1 ohm each), in nA
      let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
      let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
      if tiehold > tie
        let tie = tiehold
      end
      if tie > $tieworst
        set tieworst = "$&tie"
      end
      let ilna = -i(vlna) - i(v.xbench.vivlna)
      let iref = i(v.xbench.viref)
      let regulation = abs(v(x) - v(xbench.xota.vxref))
      let lag = abs(v(rf_bias) - v(xbench.vg))
      if regulation > 0.05 or iref < 1u or lag > 1e-5
        echo "model_circuit: out of regulation at WIDTH=$width CUR=$current"
      else
        let vx = v(x)
        let vxref = v(xbench.xota.vxref)
        let vg = v(xbench.vg)
        echo "lna_point $width $current $&ilna $&iref $&vx $&vxref $&vg"
      end
    end
  end
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "model_circuit: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
.endc

.end

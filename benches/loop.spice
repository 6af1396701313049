* ----------------------------------------------------------------------
* loop.spice  Replica loop phase margin, Tian probe
* ----------------------------------------------------------------------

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
* TRIM = 16. The .control loop sets WIDTH, CUR and TEST.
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
* Circuit, LNA and pad load
* ----------------------------------------------------------------------
XBENCH    VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X SENSE espyn_bench
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core
RPAD      PAD     0       10meg
CPAD      PAD     0       100p

* ----------------------------------------------------------------------
* Settling window
* ----------------------------------------------------------------------
* WIN is a net inside the bench top. The third pass forces it high
* through RWIN, which holds the RF_BIAS follower on, and RWIN stays at
* 1 Tohm otherwise.
VWIN      WINSRC  0       {vdd}
RWIN      WINSRC  xbench.win 1e12
* In DC no code edge exists, so WIN is low, and the first two passes tie
* it there, because with the window's timers free gmin and source
* stepping can find no operating point and fall back to a transient one.
RWINTIE   xbench.win 0 1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xbench.xsettle.rtail VDD 1

* ----------------------------------------------------------------------
* Tian probe
* ----------------------------------------------------------------------
* The loop runs from SENSE (follower gate) round to X (replica drain).
* VPROBE injects voltage with SENSE on its plus side, IPROBE injects
* current into X. Each takes its turn at 1 V or 1 A of AC.
VPROBE    SENSE   X       dc 0 ac 1
IPROBE    0       X       dc 0 ac 0

.control
set noaskquit

* Only the vectors read below are kept, because a plot of every node
* costs about a quarter of each operating point.
save v(x) v(sense) i(vprobe) v(vdd) v(xbench.xsettle.sw)
let supply = @vdd[dc]
set supply = "$&supply"
set failed = 0
set previous = $curplot
set worstlow = 999

* ----------------------------------------------------------------------
* Code sweep, TEST = 00, TEST = 10, then TEST = 00 with the window open
* ----------------------------------------------------------------------
* With TEST = 10 the pad buffer reads RF_BIAS on a gate, so the
* smallest and largest replica gm (CUR = 1 and 7) bound that case. The
* open window puts the follower on RF_BIAS, behind R_ISO, so the same
* two codes at every width bound it too.
foreach pass 0 2 4
  set worst = 999
  set test = $pass
  set codes = ( 1 2 3 4 5 6 7 )
  if $pass > 0
    set codes = ( 1 7 )
  end
  if $pass = 4
    * a word, because ngspice reads a label that starts with a digit as
    * that number, and this pass would write over the first pass's file
    set test = window
    alter rwintie = 1e12
    alter rtltie = 1e12
    alter rwin = 1
    op
    if v(xbench.xsettle.sw) < 0.5*$supply
      echo "loop: forcing WIN did not turn the follower on"
      quit 1
    end
    set previous = $curplot
  end
  let level = floor($pass/2)*$supply
  if $pass = 4
    let level = 0
  end
  alter vtest1 dc = $&level
  let level = ($pass - 2*floor($pass/2))*$supply
  alter vtest0 dc = $&level
  foreach current $codes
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

      * voltage injection
      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 20 100 1g
      set voltageplot = $curplot
      let tv = -v(x)/v(sense)

      * current injection
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 20 100 1g
      set currentplot = $curplot
      strcmp same $voltageplot $previous
      strcmp same2 $currentplot $voltageplot
      if $same = 0 or $same2 = 0
        echo "loop: no AC result at TEST=$test WIDTH=$width CUR=$current"
        let count = $failed + 1
        set failed = "$&count"
      else

        * loop gain from both injections
        let ti = -(1 + i(vprobe))/i(vprobe)
        let gain = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
        let magnitude = mag(gain)
        let phase = cph(gain)*180/pi

        * margin at every downward unity crossing
        let margin = 999
        let k = 0
        let last = length(magnitude) - 1
        while k < last
          if magnitude[k] >= 1 and magnitude[k+1] < 1
            let r = ln(magnitude[k])/(ln(magnitude[k]) - ln(magnitude[k+1]))
            let here = 180 + phase[k] + r*(phase[k+1] - phase[k])
            if here < margin
              let margin = here
            end
          end
          let k = k + 1
        end
        echo "point $test $width $current $&margin"
        let low = 20*log10(magnitude[20])
        if real(gain[0]) <= 0 or margin > 360
          echo "loop: no unity crossing of a negative loop at TEST=$test WIDTH=$width CUR=$current"
          let count = $failed + 1
          set failed = "$&count"
        else
          if margin < $worst
            set worst = "$&margin"
            echo "# test $test" > loop_test{$test}.dat
            echo "# width $width" >> loop_test{$test}.dat
            echo "# current $current" >> loop_test{$test}.dat
            echo "# margin $&margin" >> loop_test{$test}.dat
            echo "# columns frequency magnitude phase" >> loop_test{$test}.dat
            set wr_singlescale
            set appendwrite
            wrdata loop_test{$test}.dat magnitude phase
          end
          if low < $worstlow
            set worstlow = "$&low"
          end
        end
      end
      destroy $voltageplot
      destroy $currentplot
      set previous = $curplot
    end
  end
  if $pass = 0
    set normal = $worst
  end
  if $pass = 2
    set padmode = $worst
  end
  if $pass = 4
    set window = $worst
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $failed > 0
  echo "loop: $failed points failed, no figures"
  quit 1
end
echo "pm_deg = $normal"
echo "pm_deg = $padmode"
echo "pm_deg = $window"
echo "loop_gain_db = $worstlow"
.endc

.end

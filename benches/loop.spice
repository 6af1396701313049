* ----------------------------------------------------------------------
* loop.spice  Replica, follower and pad buffer loop margins, Tian probe
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* Direct Newton fails here and costs about 1 s an operating point
* before gmin stepping takes over, so start with gmin stepping.
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu keepopinfo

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
* In DC no code edge exists, so WIN is low, and the passes with the
* window shut hold it there by a tie of WINB, the input of WIN's driver,
* to VDD, because with the window's timers free gmin and source stepping
* can find no operating point and fall back to a transient one.
RWINTIE   xbench.xsettle.winb VDD 1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xbench.xsettle.rtail VDD 1

* ----------------------------------------------------------------------
* Tian probes
* ----------------------------------------------------------------------
* The replica loop runs from SENSE (the OTA's sense gate) round to X
* (replica drain). VPROBE injects voltage with SENSE on its plus side,
* IPROBE injects current into X. Each takes its turn at 1 V or 1 A of AC.
VPROBE    SENSE   X       dc 0 ac 1
IPROBE    0       X       dc 0 ac 0
* The follower's loop runs from its feedback gate (xbench.rf_sense)
* round to RF_BIAS, and the pad buffer's from its feedback gate
* (xbench.pad_sense) round to PAD. Their voltage probes are the 0 V
* sources VRFSENSE and VPADSENSE inside the bench top, with the driven
* node on the plus side, and these inject the current.
IRFPROBE  0       RF_BIAS dc 0 ac 0
IPADPROBE 0       PAD     dc 0 ac 0

.control
set noaskquit

* Only the vectors read below are kept, because a plot of every node
* costs about a quarter of each operating point.
save v(x) v(sense) i(vprobe) v(vdd) v(xbench.xsettle.sw) v(xbench.xsettle.winb) v(xbench.xsettle.rtail)
save v(rf_bias) v(xbench.rf_sense) i(v.xbench.vrfsense)
save v(pad) v(xbench.pad_sense) i(v.xbench.vpadsense)
let supply = @vdd[dc]
set supply = "$&supply"
set failed = 0
set previous = $curplot
set worstlow = 999
set followerworst = 999
set bufferworst = 999
set followercount = 0
set buffercount = 0
set tieworst = 0

* ----------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------
* Pass 0: TEST = 00, the replica loop at every code.
* Pass 2: TEST = 10, the replica loop at CUR = 1 and 7, every width,
*   and the pad buffer's loop at WIDTH = 0 and 15 with the bench's pad
*   load (10 Mohm and 100 pF, the datasheet's largest).
* Pass 3: TEST = 10 with the pad bare (no load outside the chip), the
*   pad buffer's loop alone at WIDTH = 0 and 15.
* Pass 4: TEST = 00 with the window held open, the replica loop at
*   CUR = 1 and 7, every width, and the follower's loop at WIDTH = 0
*   and 15.
* With TEST = 10 the pad buffer reads RF_BIAS on a gate, so the
* smallest and largest replica gm (CUR = 1 and 7) bound that case. The
* open window puts the follower on RF_BIAS, behind R_ISO, so the same
* two codes at every width bound it too. RF_BIAS is lowest at WIDTH 15,
* CUR 1 and highest at WIDTH 0, CUR 7, so the two end widths at both
* currents bound the follower's and the buffer's input levels.
foreach pass 0 2 3 4
  set worst = 999
  set test = $pass
  set codes = ( 1 2 3 4 5 6 7 )
  set widths = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  if $pass > 0
    set codes = ( 1 7 )
  end
  if $pass = 3
    set widths = ( 0 15 )
    alter cpad = 1e-18
    alter rpad = 1e12
  end
  if $pass = 4
    * a word, because ngspice reads a label that starts with a digit as
    * that number, and this pass would write over the first pass's file
    set test = window
    alter cpad = 100p
    alter rpad = 10meg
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
  alter vtest0 dc = 0
  foreach current $codes
    foreach width $widths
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

      * probes at this code: 0 the replica loop, 1 the follower's,
      * 2 the pad buffer's
      set probes = ( 0 )
      if $pass = 3
        set probes = ( 2 )
      end
      if $width = 0 or $width = 15
        if $pass = 2
          set probes = ( 0 2 )
        end
        if $pass = 4
          set probes = ( 0 1 )
        end
      end

      foreach probe $probes
        alter @vprobe[acmag] = 0
        alter @v.xbench.vrfsense[acmag] = 0
        alter @v.xbench.vpadsense[acmag] = 0
        alter @iprobe[acmag] = 0
        alter @irfprobe[acmag] = 0
        alter @ipadprobe[acmag] = 0

        * voltage injection
        if $probe = 0
          alter @vprobe[acmag] = 1
        end
        if $probe = 1
          alter @v.xbench.vrfsense[acmag] = 1
        end
        if $probe = 2
          alter @v.xbench.vpadsense[acmag] = 1
        end
        ac dec 20 100 1g
        set voltageplot = $curplot
        * Each AC analysis keeps its operating point as the plot before
        * its own (keepopinfo). The first one's gives the tie currents
        * while the ties are in (passes 0 to 3), and both are dropped.
        setplot previous
        set opplot = $curplot
        if $pass < 4
          * current in the window and hold-over ties (1 ohm each), in nA
          let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
          let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
          if tiehold > tie
            let tie = tiehold
          end
          if tie > $tieworst
            set tieworst = "$&tie"
          end
        end
        setplot $voltageplot
        destroy $opplot
        if $probe = 0
          let tv = -v(x)/v(sense)
        end
        if $probe = 1
          let tv = -v(rf_bias)/v(xbench.rf_sense)
        end
        if $probe = 2
          let tv = -v(pad)/v(xbench.pad_sense)
        end

        * current injection
        if $probe = 0
          alter @vprobe[acmag] = 0
          alter @iprobe[acmag] = 1
        end
        if $probe = 1
          alter @v.xbench.vrfsense[acmag] = 0
          alter @irfprobe[acmag] = 1
        end
        if $probe = 2
          alter @v.xbench.vpadsense[acmag] = 0
          alter @ipadprobe[acmag] = 1
        end
        ac dec 20 100 1g
        set currentplot = $curplot
        setplot previous
        set opplot = $curplot
        setplot $currentplot
        destroy $opplot
        strcmp same $voltageplot $previous
        strcmp same2 $currentplot $voltageplot
        if $same = 0 or $same2 = 0
          echo "loop: no AC result at TEST=$test WIDTH=$width CUR=$current probe $probe"
          let count = $failed + 1
          set failed = "$&count"
        else

          * probe current from the gate side to the driven side; the
          * bench top's probe sources have the driven side on plus
          if $probe = 0
            let probed = i(vprobe)
          end
          if $probe = 1
            let probed = -i(v.xbench.vrfsense)
          end
          if $probe = 2
            let probed = -i(v.xbench.vpadsense)
          end

          * loop gain from both injections
          let ti = -(1 + probed)/probed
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
          echo "point $test $width $current probe $probe $&margin"
          let low = 20*log10(magnitude[20])
          if real(gain[0]) <= 0 or margin > 360
            echo "loop: no unity crossing of a negative loop at TEST=$test WIDTH=$width CUR=$current probe $probe"
            let count = $failed + 1
            set failed = "$&count"
          else
            if $probe = 0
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
            if $probe = 1
              let count = $followercount + 1
              set followercount = "$&count"
              if margin < $followerworst
                set followerworst = "$&margin"
              end
            end
            if $probe = 2
              let count = $buffercount + 1
              set buffercount = "$&count"
              if margin < $bufferworst
                set bufferworst = "$&margin"
              end
            end
          end
        end
        destroy $voltageplot
        destroy $currentplot
        set previous = $curplot
      end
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
* The follower has 4 points (2 widths, 2 currents) and the buffer 8
* (4 codes, 2 pad loads); fewer means a probe pass went missing.
if $failed > 0
  echo "loop: $failed points failed, no figures"
  quit 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "loop: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
if $followercount < 4 or $buffercount < 8
  echo "loop: $followercount follower and $buffercount buffer points, 4 and 8 expected"
  quit 1
end
echo "pm_deg = $normal"
echo "pm_deg = $padmode"
echo "pm_deg = $window"
echo "loop_gain_db = $worstlow"
echo "follower_pm_deg = $followerworst"
echo "buffer_pm_deg = $bufferworst"
.endc

.end

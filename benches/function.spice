* function.spice  Whole circuit stepped through its codes

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
.include benches/espyn_bench.spice
.include benches/lna_core.spice

* supply, shared with the LNA
VSUP      SUPPLY  0       PWL(0 0 1u {vdd})
RSUP      SUPPLY  VDD     0.5
VLNA      VLNAIN  0       PWL(0 0 1u {vdd})
RLNA      VLNAIN  VLNA    0.5
CDEC      VDD     0       100p

* ----------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------
* The first states are held 40 us after an 80 us start-up. The TEST
* step from 01 to 10 at 240 us comes with the pad still held at 0.9 V.
*   time us   0   80  120  160  200  240  280  320  360  400  440
*   WIDTH    15    0   15    7    8    8   15    1    1   11   15
*   CUR       7    7    1    4    3    3    7    2    0    5    6
*   TEST     01   01   01   01   01   10   10   00   00   00   11
*
* The width and wake-up steps that follow are held 12 us each, with
* TEST at 11.
*   time us 480 492 504 516 528 540 552 564 576 588 600 612 624 636
*   WIDTH    15   0  15  15   1  15   7   8   7   7   7   0   0   0
*   CUR       7   7   7   1   1   1   4   4   4   0   4   0   7   0
VW3       PW3     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd} 492u {vdd} 492.001u 0 504u 0 504.001u {vdd} 528u {vdd} 528.001u 0 540u 0 540.001u {vdd} 552u {vdd} 552.001u 0 564u 0 564.001u {vdd} 576u {vdd} 576.001u 0)
VW2       PW2     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 440u 0 440.001u {vdd} 492u {vdd} 492.001u 0 504u 0 504.001u {vdd} 528u {vdd} 528.001u 0 540u 0 540.001u {vdd} 564u {vdd} 564.001u 0 576u 0 576.001u {vdd} 612u {vdd} 612.001u 0)
VW1       PW1     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd} 492u {vdd} 492.001u 0 504u 0 504.001u {vdd} 528u {vdd} 528.001u 0 540u 0 540.001u {vdd} 564u {vdd} 564.001u 0 576u 0 576.001u {vdd} 612u {vdd} 612.001u 0)
VW0       PW0     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 492u {vdd} 492.001u 0 504u 0 504.001u {vdd} 564u {vdd} 564.001u 0 576u 0 576.001u {vdd} 612u {vdd} 612.001u 0)
VC2       PC2     0       PWL(0 0 1u {vdd} 120u {vdd} 120.001u 0 160u 0 160.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd} 516u {vdd} 516.001u 0 552u 0 552.001u {vdd} 588u {vdd} 588.001u 0 600u 0 600.001u {vdd} 612u {vdd} 612.001u 0 624u 0 624.001u {vdd} 636u {vdd} 636.001u 0)
VC1       PC1     0       PWL(0 0 1u {vdd} 120u {vdd} 120.001u 0 200u 0 200.001u {vdd} 360u {vdd} 360.001u 0 440u 0 440.001u {vdd} 516u {vdd} 516.001u 0 624u 0 624.001u {vdd} 636u {vdd} 636.001u 0)
VC0       PC0     0       PWL(0 0 1u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd} 440u {vdd} 440.001u 0 480u 0 480.001u {vdd} 552u {vdd} 552.001u 0 624u 0 624.001u {vdd} 636u {vdd} 636.001u 0)
VS1       PS1     0       PWL(0 0 1u 0 240u 0 240.001u {vdd} 320u {vdd} 320.001u 0 440u 0 440.001u {vdd})
VS0       PS0     0       PWL(0 0 1u {vdd} 240u {vdd} 240.001u 0 440u 0 440.001u {vdd})

* code drivers, 1 kohm
RW3       PW3     WIDTH3  1k
RW2       PW2     WIDTH2  1k
RW1       PW1     WIDTH1  1k
RW0       PW0     WIDTH0  1k
RC2       PC2     CUR2    1k
RC1       PC1     CUR1    1k
RC0       PC0     CUR0    1k
RS1       PS1     TEST1   1k
RS0       PS0     TEST0   1k

* trim at its mid code
RT4       VDD     TRIM4   1k
RT3       0       TRIM3   1k
RT2       0       TRIM2   1k
RT1       0       TRIM1   1k
RT0       0       TRIM0   1k

* pad held at 0.9 V
VPAD      PADSRC  0       0.9
RPAD      PADSRC  PAD     1k
CPAD      PAD     0       100p

XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
* The meter takes the LNA's own branch of VLNA, so the charging pulses
* of the CR and CAS drivers, which run from VLNA too, stay out of the
* LNA current.
VMLNA     VLNA    VLNAC   0
XLNA      VLNAC   0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

.control
save i(vmlna) i(v.xb.viref) v(pw3) v(pw2) v(pw1) v(pw0) v(pc2) v(pc1) v(pc0)
* A 50 ns step limit gives the figures of a 20 ns one within 0.05% and
* 0.1 us at tt, in half the time.
tran 50n 648u uic
let ilna = i(vmlna)
let iref = i(v.xb.viref)

* A transient that stops early leaves later windows empty, and meas then
* reads zero instead of failing, so the run must reach its end.
let tlast = time[length(time) - 1]
if tlast < 647.9u
  echo "function: transient stopped at $&tlast s, no figures"
  quit 1
end

* LNA current against 50 x 0.6 x CUR x IREF at the end of each hold
* Both are averaged over the last 2 us, because the LNA supply current
* carries about 1% of numerical ringing from the coils.
compose ends   values 79.5u 119.5u 159.5u 199.5u 239.5u 279.5u 319.5u 359.5u 439.5u 479.5u
+ 491.5u 503.5u 515.5u 527.5u 539.5u 551.5u 563.5u 575.5u 587.5u 611.5u 635.5u
compose codes  values 7     7      1      4      3      3      7      2      5      6
+ 7      7      7      1      1      1      4      4      4      4      7
let worst = 0
let k = 0
while k < length(ends)
  let tnow = ends[k]
  let tbegin = tnow - 2u
  set tend = $&tnow
  set tbegin = $&tbegin
  meas tran i_lna avg ilna from=$tbegin to=$tend
  meas tran i_ref avg iref from=$tbegin to=$tend
  if i_ref < 1u
    echo "function: no reference current at $tend"
    quit 1
  end
  let error = 100 * abs(i_lna / (30 * codes[k] * i_ref) - 1)
  echo "step $&k at $tend: $&error %"
  if error > worst
    let worst = error
  end
  let k = k + 1
end

* LNA off at code 0
meas tran i_off find ilna at=399.5u
let off = 1e6 * abs(i_off)
echo "off_current_ua = $&off"
echo "error_pct = $&worst"

* step peaks
* Peak LNA current in each hold after start-up against 50 x 0.6 x IREF
* times the larger current code before and after its step.
compose starts values 80u 120u 160u 200u 240u 280u 320u 360u 400u 440u
compose before values 7   7    1    4    3    3    7    2    0    5
compose after  values 7   1    4    3    3    7    2    0    5    6
let peakworst = 0
let k = 0
while k < length(starts)
  let tfirst = starts[k]
  let tclose = tfirst + 40u
  let tavg = tclose - 2u
  set tfirst = $&tfirst
  set tclose = $&tclose
  set tavg = $&tavg
  meas tran i_peak max ilna from=$tfirst to=$tclose
  meas tran i_hold avg iref from=$tavg to=$tclose
  if i_hold < 1u
    echo "function: no reference current in the hold from $tfirst"
    quit 1
  end
  let larger = before[k]
  if after[k] > larger
    let larger = after[k]
  end
  let ratio = i_peak / (30 * larger * i_hold)
  echo "hold $&k from $tfirst: peak $&i_peak A, $&ratio of programmed"
  if ratio > peakworst
    let peakworst = ratio
  end
  let k = k + 1
end
echo "step_peak = $&peakworst"

* step settling
* Settling time, dip and peak of the LNA current in every hold. The
* current is resampled on 10 ns and averaged over 200 ns, which removes
* the coils' ringing. The last 100 ns of each hold are left out, so the
* mean never reaches into the next hold. The settling time runs from the
* code edge to the last sample outside 3% of the hold's final value (the
* mean of its last 2 us). A step to CUR 0 has no final value to speak
* of, so its band is 3% of the value programmed before the step. The dip
* is the lowest current against the smaller programmed value, in holds
* whose codes are nonzero on both sides, worst over all of them and
* apart for the edges that raise the width code and those that lower it,
* read 50 ns either side of the edge. The peak repeats the one above
* over every hold, the 12 us holds included.
set holdplot = $curplot
setplot new
set gridplot = $curplot
compose starts values 80u  120u 160u 200u 240u 280u 320u 360u 400u 440u 480u 492u
+ 504u 516u 528u 540u 552u 564u 576u 588u 600u 612u 624u 636u
compose stops  values 120u 160u 200u 240u 280u 320u 360u 400u 440u 480u 492u 504u
+ 516u 528u 540u 552u 564u 576u 588u 600u 612u 624u 636u 648u
compose before values 7    7    1    4    3    3    7    2    0    5    6    7
+ 7    7    1    1    1    4    4    4    0    4    0    7
compose after  values 7    1    4    3    3    7    2    0    5    6    7    7
+ 7    1    1    1    4    4    4    0    4    0    7    0
let reach = vecmax({$holdplot}.time)
if reach < stops[length(stops) - 1] - 1n
  echo "function: the run ends at $&reach s, before the last hold"
  quit 1
end
let points = floor(stops[length(stops) - 1]/10n + 0.5) + 1
let t = vector(points)*10n
setscale t
let raw = interpolate({$holdplot}.ilna)
let ref = interpolate({$holdplot}.iref)
let high = vecmax({$holdplot}.v(pw3))/2
let code = 8*(interpolate({$holdplot}.v(pw3)) gt high)
let code = code + 4*(interpolate({$holdplot}.v(pw2)) gt high)
let code = code + 2*(interpolate({$holdplot}.v(pw1)) gt high)
let code = code + (interpolate({$holdplot}.v(pw0)) gt high)
let total = integ(raw)
let last = length(total) - 1
let smooth = (total[20, last] - total[0, last - 20])/200n
let settleworst = 0
let dipworst = 999
let dipup = 999
let dipdown = 999
let peakworst = 0
let k = 0
while k < length(starts)
  let begin = starts[k]
  let first = floor(begin/10n + 0.5)
  let final = floor(stops[k]/10n + 0.5)
  let ending = mean(raw[final - 200, final])
  let reference = mean(ref[final - 200, final])
  if reference < 1u
    echo "function: no reference current in the hold from $&begin s"
    quit 1
  end
  let band = 0.03*ending
  if after[k] = 0
    let band = 0.03*30*before[k]*reference
  end
  let window = smooth[first - 10, final - 20]
  let since = t[first, final - 10] - t[first]
  let settle = 1e6*vecmax((abs(window - ending) gt band)*since)
  let larger = before[k]
  if after[k] > larger
    let larger = after[k]
  end
  let peak = vecmax(raw[first, final])/(30*larger*reference)
  echo "hold $&k from $&begin s: settled in $&settle us, peak $&peak of programmed"
  if settle > settleworst
    let settleworst = settle
  end
  if peak > peakworst
    let peakworst = peak
  end
  if before[k] > 0 and after[k] > 0
    let smaller = before[k]
    if after[k] < smaller
      let smaller = after[k]
    end
    let dip = vecmin(window)/(30*smaller*reference)
    let wbefore = code[first - 5]
    let wafter = code[first + 5]
    echo "hold $&k from $&begin s: dip $&dip of programmed, WIDTH $&wbefore to $&wafter"
    if dip < dipworst
      let dipworst = dip
    end
    if wafter > wbefore and dip < dipup
      let dipup = dip
    end
    if wafter < wbefore and dip < dipdown
      let dipdown = dip
    end
  end
  let k = k + 1
end
if dipworst > 998 or dipup > 998 or dipdown > 998
  echo "function: no hold for the dip, or none with the width raised or lowered"
  quit 1
end
echo "settle_us = $&settleworst"
echo "step_peak = $&peakworst"
echo "step_dip = $&dipworst"
echo "step_dip_width_up = $&dipup"
echo "step_dip_width_down = $&dipdown"
setplot $holdplot
destroy $gridplot

* curves on 100 ns steps, codes read from their sources
let high = vecmax(v(pw3))/2
set high = $&high
set tranplot = $curplot
setplot new
let t = vector(6481)*100n
setscale t
let ilna = interpolate({$tranplot}.ilna)
let iref = interpolate({$tranplot}.iref)
let width = 8*(interpolate({$tranplot}.v(pw3)) gt $high)
let width = width + 4*(interpolate({$tranplot}.v(pw2)) gt $high)
let width = width + 2*(interpolate({$tranplot}.v(pw1)) gt $high)
let width = width + (interpolate({$tranplot}.v(pw0)) gt $high)
let current = 4*(interpolate({$tranplot}.v(pc2)) gt $high)
let current = current + 2*(interpolate({$tranplot}.v(pc1)) gt $high)
let current = current + (interpolate({$tranplot}.v(pc0)) gt $high)
echo "# columns time ilna iref width current" > function_curve.dat
set wr_singlescale
set appendwrite
wrdata function_curve.dat ilna iref width current
.endc
.end

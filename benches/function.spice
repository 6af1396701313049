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
* Each state is held 40 us after an 80 us start-up. The TEST step from
* 01 to 10 at 240 us comes with the pad still held at 0.9 V.
*   time us   0   80  120  160  200  240  280  320  360  400  440
*   WIDTH    15    0   15    7    8    8   15    1    1   11   15
*   CUR       7    7    1    4    3    3    7    2    0    5    6
*   TEST     01   01   01   01   01   10   10   00   00   00   11
VW3       PW3     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd})
VW2       PW2     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 440u 0 440.001u {vdd})
VW1       PW1     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd})
VW0       PW0     0       PWL(0 0 1u {vdd} 80u {vdd} 80.001u 0 120u 0 120.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd})
VC2       PC2     0       PWL(0 0 1u {vdd} 120u {vdd} 120.001u 0 160u 0 160.001u {vdd} 200u {vdd} 200.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd})
VC1       PC1     0       PWL(0 0 1u {vdd} 120u {vdd} 120.001u 0 200u 0 200.001u {vdd} 360u {vdd} 360.001u 0 440u 0 440.001u {vdd})
VC0       PC0     0       PWL(0 0 1u {vdd} 160u {vdd} 160.001u 0 200u 0 200.001u {vdd} 320u {vdd} 320.001u 0 400u 0 400.001u {vdd} 440u {vdd} 440.001u 0)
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
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

.control
save i(vlna) i(v.xb.viref) v(pw3) v(pw2) v(pw1) v(pw0) v(pc2) v(pc1) v(pc0)
tran 20n 480u uic
let ilna = -i(vlna)
let iref = i(v.xb.viref)

* A transient that stops early leaves later windows empty, and meas then
* reads zero instead of failing, so the run must reach its end.
let tlast = time[length(time) - 1]
if tlast < 479.9u
  echo "function: transient stopped at $&tlast s, no figures"
  quit 1
end

* LNA current against 50 x 0.6 x CUR x IREF at the end of each hold
* Both are averaged over the last 2 us, because the LNA supply current
* carries about 1% of numerical ringing from the coils.
compose ends   values 79.5u 119.5u 159.5u 199.5u 239.5u 279.5u 319.5u 359.5u 439.5u 479.5u
compose codes  values 7     7      1      4      3      3      7      2      5      6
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

* curves on 100 ns steps, codes read from their sources
let high = vecmax(v(pw3))/2
set high = $&high
set tranplot = $curplot
setplot new
let t = vector(4801)*100n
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

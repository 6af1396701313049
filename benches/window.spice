* window.spice  The settling window's slowest steps, for mismatch samples

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
* The function bench's circuit and drivers, with three steps alone: the
* one that settles slowest at tt (WIDTH 0 to 15 at CUR 7) and the two
* that end where the LNA moves most per mV of RF_BIAS (WIDTH 15, CUR 1),
* so that the follower's offset shows most.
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
* A 20 us start-up at the first code, then holds of 12 us.
*   time us   0   20   32   44
*   WIDTH     0   15    1   15
*   CUR       7    7    1    1
* TRIM 16 and TEST 00 throughout.
VW3       PW3     0       PWL(0 0 20u 0 20.001u {vdd} 32u {vdd} 32.001u 0 44u 0 44.001u {vdd})
VW2       PW2     0       PWL(0 0 20u 0 20.001u {vdd} 32u {vdd} 32.001u 0 44u 0 44.001u {vdd})
VW1       PW1     0       PWL(0 0 20u 0 20.001u {vdd} 32u {vdd} 32.001u 0 44u 0 44.001u {vdd})
VW0       PW0     0       PWL(0 0 20u 0 20.001u {vdd})
VC2       PC2     0       PWL(0 0 1u {vdd} 32u {vdd} 32.001u 0)
VC1       PC1     0       PWL(0 0 1u {vdd} 32u {vdd} 32.001u 0)
VC0       PC0     0       PWL(0 0 1u {vdd})

* code drivers, 1 kohm
RW3       PW3     WIDTH3  1k
RW2       PW2     WIDTH2  1k
RW1       PW1     WIDTH1  1k
RW0       PW0     WIDTH0  1k
RC2       PC2     CUR2    1k
RC1       PC1     CUR1    1k
RC0       PC0     CUR0    1k
RS1       0       TEST1   1k
RS0       0       TEST0   1k

* trim at its mid code
RT4       VDD     TRIM4   1k
RT3       0       TRIM3   1k
RT2       0       TRIM2   1k
RT1       0       TRIM1   1k
RT0       0       TRIM0   1k

* pad on the tester's 10 Mohm (TEST = 00 isolates it)
RPAD      PAD     0       10meg

XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
* The meter takes the LNA's own branch of VLNA, as in the function bench.
VMLNA     VLNA    VLNAC   0
XLNA      VLNAC   0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

.control
save i(vmlna) i(v.xb.viref) v(xb.win) v(rf_bias) v(xb.vg)
* the function bench's step limit
tran 50n 56u uic
let tlast = time[length(time) - 1]
if tlast < 55.9u
  echo "window: transient stopped at $&tlast s, no figures"
  quit 1
end
let ilna = i(vmlna)

* ----------------------------------------------------------------------
* Settling, and the error when the window closes
* ----------------------------------------------------------------------
* As in the function bench: the current is resampled on 10 ns and
* averaged over 200 ns, and the settling time runs from the code edge to
* the last sample outside 3% of the hold's final value (the mean of its
* last 2 us). The window closes when WIN falls through half the supply
* after the edge; the error there is the averaged current against the
* final value (after a width step up the new units have not joined yet,
* so it is near the dip), and the offset is RF_BIAS less VG at that
* moment, which the follower hands over. The figures are the slowest
* settling and the largest offset at a close.
set tranplot = $curplot
setplot new
set gridplot = $curplot
compose starts values 20u 32u 44u
compose stops  values 32u 44u 56u
let points = floor(56u/10n + 0.5) + 1
let t = vector(points)*10n
setscale t
let raw = interpolate({$tranplot}.ilna)
let ref = interpolate({$tranplot}.i(v.xb.viref))
let win = interpolate({$tranplot}.v(xb.win))
let offset = interpolate({$tranplot}.v(rf_bias)) - interpolate({$tranplot}.v(xb.vg))
let total = integ(raw)
let last = length(total) - 1
let smooth = (total[20, last] - total[0, last - 20])/200n
let half = 0.5*vecmax(win)
let settleworst = 0
let closeworst = 0
let k = 0
while k < length(starts)
  let begin = starts[k]
  let first = floor(begin/10n + 0.5)
  let final = floor(stops[k]/10n + 0.5)
  let ending = mean(raw[final - 200, final])
  let reference = mean(ref[final - 200, final])
  if reference < 1u or ending < 100u
    echo "window: no reference or no LNA current in the hold from $&begin s"
    quit 1
  end
  let window = smooth[first - 10, final - 20]
  let since = t[first, final - 10] - t[first]
  let settle = 1e6*vecmax((abs(window - ending) gt 0.03*ending)*since)
  * the window's close: the last sample of the hold with WIN high
  let open = (win[first, final] gt half)*vector(final - first + 1)
  let shut = vecmax(open)
  if shut < 1
    echo "window: WIN never rose after the edge at $&begin s"
    quit 1
  end
  let at = first + shut
  let error = 100*(smooth[at - 10]/ending - 1)
  let gap = 1e3*offset[at]
  let closeus = 1e6*(t[at] - t[first])
  echo "step $&k at $&begin s: settled in $&settle us, window shut after $&closeus us, LNA $&error % off its final value and RF_BIAS $&gap mV off VG there"
  if settle > settleworst
    let settleworst = settle
  end
  if abs(gap) > closeworst
    let closeworst = abs(gap)
  end
  let k = k + 1
end
echo "close_offset_mv = $&closeworst"
echo "settle_us = $&settleworst"
setplot $tranplot
destroy $gridplot
.endc
.end

* brownout.spice  Supply dips at WIDTH 15, CUR 7

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
* The function bench's circuit with both supplies dipping together: to
* 1.4, 1.3, 1.2 and 0.9 V for 10 us each, with 1 us edges, 50 us apart.
* The code pins hang from the same supply, as a chip's would.
.include benches/espyn_bench.spice
.include benches/lna_core.spice

* supply, shared with the LNA and the code pins
*   time us   0    1    40   41   51   52  102  103  113  114  164  165  175  176  226  227  237  238  288
*   V         0  vdd   vdd  1.4  1.4  vdd  vdd  1.3  1.3  vdd  vdd  1.2  1.2  vdd  vdd  0.9  0.9  vdd  vdd
VSUP      SUPPLY  0       PWL(0 0 1u {vdd} 40u {vdd} 41u 1.4 51u 1.4 52u {vdd} 102u {vdd} 103u 1.3 113u 1.3 114u {vdd}
+ 164u {vdd} 165u 1.2 175u 1.2 176u {vdd} 226u {vdd} 227u 0.9 237u 0.9 238u {vdd} 288u {vdd})
RSUP      SUPPLY  VDD     0.5
RLNA      SUPPLY  VLNA    0.5
CDEC      VDD     0       100p

* codes: TRIM 16, WIDTH 15, CUR 7, TEST 00
RW3       VDD     WIDTH3  1k
RW2       VDD     WIDTH2  1k
RW1       VDD     WIDTH1  1k
RW0       VDD     WIDTH0  1k
RC2       VDD     CUR2    1k
RC1       VDD     CUR1    1k
RC0       VDD     CUR0    1k
RS1       0       TEST1   1k
RS0       0       TEST0   1k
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
save i(vmlna) i(v.xb.viref) v(vdd) v(xb.hold) v(xb.win)
* the function bench's step limit
tran 50n 288u uic
let tlast = time[length(time) - 1]
if tlast < 287.9u
  echo "brownout: transient stopped at $&tlast s, no figures"
  quit 1
end
let ilna = i(vmlna)

* ----------------------------------------------------------------------
* Peak and settling of each dip
* ----------------------------------------------------------------------
* The programmed current is 50 x 0.6 x 7 x I_REF, I_REF the mean of the
* 2 us before the dip. The peak is the largest LNA current from the
* dip's start to 50 us after its return, against it. The settling time
* runs from the start of the return edge to the last sample of the
* current, averaged over 200 ns as in the function bench, outside 3% of
* the programmed value, within those 50 us.
set tranplot = $curplot
setplot new
set gridplot = $curplot
compose starts  values 40u 102u 164u 226u
compose returns values 51u 113u 175u 237u
compose depths  values 1.4 1.3 1.2 0.9
let points = floor(288u/10n + 0.5) + 1
let t = vector(points)*10n
setscale t
let raw = interpolate({$tranplot}.ilna)
let ref = interpolate({$tranplot}.i(v.xb.viref))
let hold = interpolate({$tranplot}.v(xb.hold))
let win = interpolate({$tranplot}.v(xb.win))
let total = integ(raw)
let last = length(total) - 1
let smooth = (total[20, last] - total[0, last - 20])/200n
let peakworst = 0
let settleworst = 0
let k = 0
while k < length(starts)
  let first = floor(starts[k]/10n + 0.5)
  let back = floor(returns[k]/10n + 0.5)
  let final = back + 5000
  let reference = mean(ref[first - 200, first])
  if reference < 1u
    echo "brownout: no reference current before dip $&k"
    quit 1
  end
  let programmed = 30*7*reference
  let peak = vecmax(raw[first, final])/programmed
  if peak <= 0
    echo "brownout: no positive LNA current around dip $&k"
    quit 1
  end
  let window = smooth[back - 10, final - 20]
  let since = t[back, final - 10] - t[back]
  let settle = 1e6*vecmax((abs(window - programmed) gt 0.03*programmed)*since)
  let held = vecmax(hold[first, final]) gt 0.9
  let heldus = 1e6*10n*(final - first + 1)*mean(hold[first, final] gt 0.5)
  let opened = vecmax(win[back, final]) gt 0.9
  let depth = depths[k]
  echo "dip to $&depth V: peak $&peak of programmed, settled $&settle us after the return, hold fired $&held for $&heldus us, window opened $&opened"
  if peak > peakworst
    let peakworst = peak
  end
  if settle > settleworst
    let settleworst = settle
  end
  let k = k + 1
end
echo "brownout_peak = $&peakworst"
echo "brownout_settle_us = $&settleworst"
setplot $tranplot
destroy $gridplot
.endc
.end

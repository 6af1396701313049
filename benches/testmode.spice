* testmode.spice  LNA current and pad reading through the TEST modes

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
* Codes
* ----------------------------------------------------------------------
* ECODE gives WIDTH 15, CUR 7 at gain 1 and WIDTH 0, CUR 1 at gain 0.
VHIGH     PHIGH   0       PWL(0 0 1u {vdd})
ECODE     PCODE   0       PHIGH   0       1
RW3       PCODE   WIDTH3  1k
RW2       PCODE   WIDTH2  1k
RW1       PCODE   WIDTH1  1k
RW0       PCODE   WIDTH0  1k
RC2       PCODE   CUR2    1k
RC1       PCODE   CUR1    1k
RC0       PHIGH   CUR0    1k

* trim at its mid code
RT4       VDD     TRIM4   1k
RT3       0       TRIM3   1k
RT2       0       TRIM2   1k
RT1       0       TRIM1   1k
RT0       0       TRIM0   1k

* ----------------------------------------------------------------------
* TEST sequence and tester
* ----------------------------------------------------------------------
* Start-up in TEST 00 to 50 us, then six cases of 45 us each: TEST 01
* for 5 us, 10 for 30 us and 00 for 10 us. The tester holds the pad
* through 1 kohm except in the TEST 10 hold of the last three cases,
* where it leaves the pad floating on 100 pF or reads it with 10 Mohm.
* The floating pad keeps the level that the tester held up to the TEST
* 10 edge, so it needs no initial condition.
*   case         0      1      2      3      4      5
*   from us     50     95    140    185    230    275
*   tester V     0    0.9    1.8      0    1.8    0.9
*   in TEST 10  held   held   held   float  float  10 Mohm
VS1       PS1     0       PWL(0 0 55u 0 55.001u {vdd} 85u {vdd} 85.001u 0 100u 0 100.001u {vdd} 130u {vdd} 130.001u 0
+                             145u 0 145.001u {vdd} 175u {vdd} 175.001u 0 190u 0 190.001u {vdd} 220u {vdd} 220.001u 0
+                             235u 0 235.001u {vdd} 265u {vdd} 265.001u 0 280u 0 280.001u {vdd} 310u {vdd} 310.001u 0)
VS0       PS0     0       PWL(0 0 50u 0 50.001u {vdd} 55u {vdd} 55.001u 0 95u 0 95.001u {vdd} 100u {vdd} 100.001u 0
+                             140u 0 140.001u {vdd} 145u {vdd} 145.001u 0 185u 0 185.001u {vdd} 190u {vdd} 190.001u 0
+                             230u 0 230.001u {vdd} 235u {vdd} 235.001u 0 275u 0 275.001u {vdd} 280u {vdd} 280.001u 0)
RS1       PS1     TEST1   1k
RS0       PS0     TEST0   1k

* tester source, connect and meter switches
VTESTER   TESTER  0       PWL(0 0.9 50u 0.9 50.01u 0 95u 0 95.01u 0.9 140u 0.9 140.01u 1.8 185u 1.8 185.01u 0
+                             230u 0 230.01u 1.8 275u 1.8 275.01u 0.9)
VCONNECT  CONNECT 0       PWL(0 1 190u 1 190.001u 0 220u 0 220.001u 1 235u 1 235.001u 0 265u 0 265.001u 1
+                             280u 1 280.001u 0 310u 0 310.001u 1)
VMETER    METER   0       PWL(0 0 280u 0 280.001u 1 310u 1 310.001u 0)
RTESTER   TESTER  TESTERR 1k
STESTER   TESTERR PAD     CONNECT 0 tester_switch
RMETER    PAD     METERR  10meg
SMETER    METERR  0       METER   0 tester_switch
CPAD      PAD     0       100p
.model tester_switch sw vt=0.5 ron=1 roff=1e14

XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

.control
save i(vlna) i(v.xb.vivlna) v(pad) v(rf_bias)
let worstshift = 0
let worstread = 0
foreach code 1 0
  alter ecode gain = $code
* Steps up to 100 ns, because a 20 ns limit tripled the run time and
* moved no figure by more than 0.003%.
  tran 20n 320u 0 100n uic
  let ilna = -i(vlna) - i(v.xb.vivlna)
  let padv = v(pad)
  let rfv = v(rf_bias)

* ----------------------------------------------------------------------
* Figures of one code
* ----------------------------------------------------------------------
* A transient that stops early leaves later windows empty, and meas then
* reads zero instead of failing, so the run must reach its end. Each
* result starts at -1, which a meas that fails leaves in place.
  let tlast = time[length(time) - 1]
  if tlast < 319.9u
    echo "testmode: transient stopped at $&tlast s, no figures"
    quit 1
  end

* LNA current at the end of start-up in TEST 00
  let i_base = -1
  meas tran i_base avg ilna from=48u to=50u
  if i_base < 0.1m
    echo "testmode: LNA not biased at code $code"
    quit 1
  end

* steady change at the end of each TEST 10 hold, and peak change from
* its start to the end of the TEST 00 hold that follows, so the turn-off
* is judged as well
  compose holds values 55u 100u 145u 190u 235u 280u
  let k = 0
  while k < length(holds)
    let tfirst = holds[k]
    let tclose = tfirst + 30u
    let tavg = tclose - 2u
    let treturn = tclose + 10u
    set tfirst = $&tfirst
    set tclose = $&tclose
    set tavg = $&tavg
    set treturn = $&treturn
    let i_steady = -1
    let i_high = -1
    let i_low = -1
    meas tran i_steady avg ilna from=$tavg to=$tclose
    meas tran i_high max ilna from=$tfirst to=$treturn
    meas tran i_low min ilna from=$tfirst to=$treturn
    if i_steady < 0 or i_high < 0 or i_low < 0
      echo "testmode: no LNA current in hold $&k at code $code"
      quit 1
    end
    let steady = 100 * abs(i_steady / i_base - 1)
    let high = 100 * abs(i_high / i_base - 1)
    let low = 100 * abs(i_low / i_base - 1)
    echo "code $code case $&k: steady $&steady %, peak $&high % and $&low %"
    if steady > worstshift
      let worstshift = steady
    end
    if high > worstshift
      let worstshift = high
    end
    if low > worstshift
      let worstshift = low
    end
    let k = k + 1
  end

* pad against RF_BIAS at the end of the reading case
  let v_pad = -1
  let v_rf = -1
  meas tran v_pad avg padv from=308u to=310u
  meas tran v_rf avg rfv from=308u to=310u
  if v_pad < 0 or v_rf < 0
    echo "testmode: no pad or RF_BIAS reading at code $code"
    quit 1
  end
  let read = 1000 * abs(v_pad - v_rf)
  echo "code $code: pad reads RF_BIAS within $&read mV"
  if read > worstread
    let worstread = read
  end
end

echo "test_shift_pct = $&worstshift"
echo "rf_bias_read_mv = $&worstread"
.endc
.end

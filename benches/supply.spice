* supply.spice  Supply current at maximum codes

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------
.include benches/espyn_bench.spice
.include benches/lna_core.spice

* IP supply apart from the LNA's own
VSUP      SUPPLY  0       PWL(0 0 1u {vdd})
RSUP      SUPPLY  VDD     0.5
VLNA      VLNAIN  0       PWL(0 0 1u {vdd})
RLNA      VLNAIN  VLNA    0.5
CDEC      VDD     0       100p

* maximum codes: TRIM 31, WIDTH 15, CUR 7, TEST 01
RT4       VDD     TRIM4   1k
RT3       VDD     TRIM3   1k
RT2       VDD     TRIM2   1k
RT1       VDD     TRIM1   1k
RT0       VDD     TRIM0   1k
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

.control
* The IP's draw from VLNA counts as IP supply.
save i(vsup) i(vlna) i(v.xb.vivlna)
tran 20n 120u uic
let isup = -i(vsup) + i(v.xb.vivlna)
meas tran i_mean avg isup from=100u to=120u
meas tran i_lna avg i(vlna) from=100u to=120u
if abs(i_lna) < 1e-3
  echo "supply: LNA not biased, codes or loop wrong"
  quit 1
end
let idd = 1e6 * i_mean
echo "idd_ua = $&idd"
.endc
.end

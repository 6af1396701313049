* supply.spice  Supply current at maximum codes, largest over the TEST codes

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

* maximum codes: TRIM 31, WIDTH 15, CUR 7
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

* TEST codes in turn, 20 us each after the 120 us power-up in 01:
* 01 to 120 us, 10 with the pad held to 140 us, 10 with the pad let go
* to 160 us, 11 to 180 us and 00 to 200 us.
VS1       TS1     0       PWL(0 0 120u 0 120.01u {vdd} 180u {vdd} 180.01u 0)
VS0       TS0     0       PWL(0 0 1u {vdd} 120u {vdd} 120.01u 0 160u 0 160.01u {vdd} 180u {vdd} 180.01u 0)
RS1       TS1     TEST1   1k
RS0       TS0     TEST0   1k

* pad held at 0.9 V through 1 kohm, as the tester holds it in TEST = 01,
* and let go from 140 to 160 us onto the datasheet's largest TEST = 10
* load, 10 Mohm and 100 pF
VPAD      PADSRC  0       0.9
SPAD      PADSRC  PAD     PADHOLD 0 SWPAD
VPADHOLD  PADHOLD 0       PWL(0 1 140u 1 140.01u 0 160u 0 160.01u 1)
.model SWPAD sw vt=0.5 vh=0 ron=1k roff=1e12
RPADL     PAD     0       10meg
CPAD      PAD     0       100p

XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

.control
* The IP's draw from VLNA counts as IP supply.
save i(vsup) i(vlna) i(v.xb.vivlna)
tran 20n 200u uic
let tlast = time[length(time) - 1]
if tlast < 199.9u
  echo "supply: transient stopped at $&tlast s, no figures"
  quit 1
end
let isup = -i(vsup) + i(v.xb.vivlna)

* the last 10 us of each TEST code's 20 us, and of the power-up for
* TEST = 01
compose ends values 120u 140u 160u 180u 200u
* words, because ngspice reads a label that starts with a digit as a number
set labels = ( test01 test10_pad_held test10_pad_free test11 test00 )
let idd = 0
let k = 0
foreach label $labels
  let tend = ends[k]
  let tbegin = tend - 10u
  set tend = $&tend
  set tbegin = $&tbegin
  meas tran i_mean avg isup from=$tbegin to=$tend
  meas tran i_lna avg i(vlna) from=$tbegin to=$tend
  if abs(i_lna) < 1e-3
    echo "supply: LNA not biased at $label, codes or loop wrong"
    quit 1
  end
  let here = 1e6 * i_mean
  echo "supply at $label: $&here uA"
  if here > idd
    let idd = here
    set worst = $label
  end
  let k = k + 1
end
echo "supply: largest at $worst"
echo "idd_ua = $&idd"
.endc
.end

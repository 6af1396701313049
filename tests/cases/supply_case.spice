* supply_case.spice  Known supply and LNA currents for the supply and
* split-supply benches' measurements
* Deliberate test case. VSUP carries the IP's supply current {isup} (a
* PWL the test writes), VLNA the LNA's {ilna}, and the bench top's VLNA
* pin meter (v.{x}.vivlna) nothing.
.subckt pin NPIN
VIVLNA    NPIN    0       0
.ends
{x}       NPIN    pin
VSUP      NS      0       0
ISUP      NS      0       PWL({isup})
VLNA      NL      0       0
ILNAS     NL      0       PWL({ilna})
* the window's and the hold-over timer's ties, carrying nothing
VDD       VDD     0       1.8
RWINTIE   xbench.xsettle.winb VDD 1
RTLTIE    xbench.xsettle.rtail VDD 1
.control
set tieworst = 0
tran 10n {stop}
* MEASUREMENT
.endc
.end

* supply_split_case.spice  Known LNA currents for the split-supply code
* Deliberate test case. Each pass holds the LNA current at the four VLNA
* points, the third being VLNA = VDD.
V1        A       0       1
R1        A       0       1k
.control
set noaskquit
set worst = 0
op
compose ilna values {first}
* MEASUREMENT
compose ilna values {second}
* MEASUREMENT
echo "split_error_pct = $worst"
.endc
.end

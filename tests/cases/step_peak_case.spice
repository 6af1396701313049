* step_peak_case.spice  Known LNA currents for the step peak code
* Deliberate test case. ILNA is a PWL current with one spike in each of
* two holds, and IREF a constant, so the worst ratio is known.
ILNA      0       NL      PWL(0 0 1u 2.1m 130u 2.1m 130.1u {first} 130.2u 0.3m 300u 0.3m 300.1u {second} 300.2u 0.3m 480u 0.3m)
RL        NL      0       1
IREF      0       NR      {iref}
RR        NR      0       1
.control
tran 100n 480u
let ilna = v(nl)
let iref = v(nr)
* MEASUREMENT
.endc
.end

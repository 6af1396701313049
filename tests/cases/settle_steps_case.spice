* settle_steps_case.spice  Known LNA currents for the step settling code
* Deliberate test case. ILNA is a PWL current that sits at the programmed
* value of every hold of the function bench, with the overshoots, dips
* and tails that the test writes into chosen holds, and IREF a constant.
* The width bits are the function bench's own PWL sources.
ILNA      0       NL      PWL({ilna})
RL        NL      0       1
IREF      0       NR      {iref}
RR        NR      0       1
* the width code sources of the function bench, copied by the test
.param vdd=1.8
{widthsources}
.control
tran 10n {stop}
let ilna = v(nl)
let iref = v(nr)
* MEASUREMENT
.endc
.end

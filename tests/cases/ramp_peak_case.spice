* ramp_peak_case.spice  Known LNA currents for the ramp peak code
* Deliberate test case. ILNA is a PWL current that rises to 2.1 mA and
* carries two spikes before the 50 us point and one larger spike after
* it, so the peak inside the window is known. SCALE shrinks it to the
* nanoamperes of a circuit that never started.
ILNA      0       NL      PWL(0 0 10u 0 11u {first} 12u 1m 20u 2.1m 30u 2.1m 31u {second} 32u 2.1m 80u 2.1m 81u 6m 82u 2.1m 100u 2.1m)
RL        NL      0       1
.control
tran 100n {tstop}
let ilna = {sign} {scale} * v(nl)
set iprog = {iprog}
set tsettle = 51u
* MEASUREMENT
.endc
.end

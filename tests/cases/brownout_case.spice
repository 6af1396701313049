* brownout_case.spice  Known LNA currents around four supply dips
* Deliberate test case. The LNA current is 2.1 mA, 7 x 30 x I_REF, and
* falls to zero in each dip. On each return it stands at a known ratio
* of that for a known time before it comes back, so the peak and the
* settling of each dip are known.
.subckt bench
IREF      0       REF     {iref}
VIREF     REF     0       0
VHOLD     HOLD    0       PWL(0 0 41u 0 41.1u 1.8 51u 1.8 51.1u 0 288u 0)
VWIN      WIN     0       PWL(0 0 51u 0 51.1u 1.8 53u 1.8 53.1u 0 288u 0)
.ends bench
XB        bench
ILNA      0       NL      PWL({pwl})
VMLNA     NL      0       0
.control
tran 50n {tstop}
* MEASUREMENT
.endc
.end

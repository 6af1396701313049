* testmode_case.spice  Known LNA currents and pad readings for the test-mode code
* Deliberate test case. The LNA current, RF_BIAS and the pad are sources
* switched by ECODE between one set of waveforms for each code, so the
* worst shift and reading are known. Currents are in mA.
VONE      ONE     0       1
ECODE     CODEN   0       ONE     0       1

* code 1: 2 mA, spikes in the TEST 10 holds of cases 2 and 4
VWA       WA      0       PWL(0 {base1} 150u {base1} 150.1u {first} 151u {first} 151.1u {base1}
+                             240u {base1} 240.1u {second} 241u {second} 241.1u {base1} 320u {base1})
* code 0: 0.3 mA, a 2.8% dip in case 1 and a 1% step to the end of case 3
VWB       WB      0       PWL(0 {base0} 120u {base0} 120.1u 0.2916 121u 0.2916 121.1u {base0}
+                             200u {base0} 200.1u 0.303 221u 0.303 221.1u {base0} 320u {base0})
VLNA      NL      0       0

* the VLNA pin meter of the bench top, carrying nothing here
.subckt pin_meter A
VIVLNA    A       0       0
.ends pin_meter
XB        MB      pin_meter
RB        MB      0       1k
BLNA      NL      0       I = 1m*(v(coden)*v(wa) + (1 - v(coden))*v(wb))

* RF_BIAS at 0.7 V, the pad off by read1 and read0 mV at the reading
BRF       {rfnode} 0      V = 0.7
VPA       PA      0       PWL(0 0.7 300u 0.7 301u {pad1} 320u {pad1})
VPB       PB      0       PWL(0 0.7 300u 0.7 301u {pad0} 320u {pad0})
BPAD      PAD     0       V = v(coden)*v(pa) + (1 - v(coden))*v(pb)
RPAD      PAD     0       1k
RRF       {rfnode} 0      1k
* MEASUREMENT
.end

* ----------------------------------------------------------------------
* trim_circuit.spice  Whole circuit, LNA and tester for trim
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

* ----------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------
* Every pin is driven through 1 kohm. The control blocks alter the
* sources, starting from WIDTH = 15, CUR = 7, TEST = 01 and TRIM = 0.
* The trim pins decode one code source, so a DC sweep of VTRIMCODE steps
* the code one LSB at a time and each point starts from the last one.
VTRIMCODE TCODE   0       0
BTRIM4    TS4     0       V = {vdd}*(floor((v(tcode)+0.5)/16) - 2*floor((v(tcode)+0.5)/32))
BTRIM3    TS3     0       V = {vdd}*(floor((v(tcode)+0.5)/8) - 2*floor((v(tcode)+0.5)/16))
BTRIM2    TS2     0       V = {vdd}*(floor((v(tcode)+0.5)/4) - 2*floor((v(tcode)+0.5)/8))
BTRIM1    TS1     0       V = {vdd}*(floor((v(tcode)+0.5)/2) - 2*floor((v(tcode)+0.5)/4))
BTRIM0    TS0     0       V = {vdd}*(floor(v(tcode)+0.5) - 2*floor((v(tcode)+0.5)/2))
RTRIM4    TS4     TRIM4   1k
RTRIM3    TS3     TRIM3   1k
RTRIM2    TS2     TRIM2   1k
RTRIM1    TS1     TRIM1   1k
RTRIM0    TS0     TRIM0   1k

VWIDTH3   WS3     0       {vdd}
VWIDTH2   WS2     0       {vdd}
VWIDTH1   WS1     0       {vdd}
VWIDTH0   WS0     0       {vdd}
RWIDTH3   WS3     WIDTH3  1k
RWIDTH2   WS2     WIDTH2  1k
RWIDTH1   WS1     WIDTH1  1k
RWIDTH0   WS0     WIDTH0  1k

VCUR2     CS2     0       {vdd}
VCUR1     CS1     0       {vdd}
VCUR0     CS0     0       {vdd}
RCUR2     CS2     CUR2    1k
RCUR1     CS1     CUR1    1k
RCUR0     CS0     CUR0    1k

VTEST1    ES1     0       0
VTEST0    ES0     0       {vdd}
RTEST1    ES1     TEST1   1k
RTEST0    ES0     TEST0   1k

* ----------------------------------------------------------------------
* Circuit and LNA
* ----------------------------------------------------------------------
XB        VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
* In DC no code edge exists, so WIN is low. This tie holds WINB, the
* input of WIN's driver, at VDD, so WIN's own driver holds it low,
* because with the window's timers free gmin and source stepping can
* find no operating point and fall back to a transient one. A tie on
* WIN itself took the driver's off leakage (9 nA at 85 C), where this
* one carries only what the window logic drives into WINB.
RWINTIE   xb.xsettle.winb VDD 1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xb.xsettle.rtail VDD 1
XLNA      VLNA 0 RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core

* ----------------------------------------------------------------------
* Tester channel
* ----------------------------------------------------------------------
VTESTER   TESTER  0       0.9
RTESTER   TESTER  PAD     1k
CTESTER   PAD     0       100p

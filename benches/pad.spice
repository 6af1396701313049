* ----------------------------------------------------------------------
* pad.spice  Reference copy at the pad over all trim codes
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* ----------------------------------------------------------------------
* Supplies and code pins
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

* WIDTH = 15, CUR = 7, TEST = 01
VWIDTH3   WS3     0       {vdd}
VWIDTH2   WS2     0       {vdd}
VWIDTH1   WS1     0       {vdd}
VWIDTH0   WS0     0       {vdd}
VCUR2     CS2     0       {vdd}
VCUR1     CS1     0       {vdd}
VCUR0     CS0     0       {vdd}
VTEST1    ES1     0       0
VTEST0    ES0     0       {vdd}
RWIDTH3   WS3     WIDTH3  1k
RWIDTH2   WS2     WIDTH2  1k
RWIDTH1   WS1     WIDTH1  1k
RWIDTH0   WS0     WIDTH0  1k
RCUR2     CS2     CUR2    1k
RCUR1     CS1     CUR1    1k
RCUR0     CS0     CUR0    1k
RTEST1    ES1     TEST1   1k
RTEST0    ES0     TEST0   1k

* trim code, swept below, one bit a source
VCODE     TCODE   0       0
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

* ----------------------------------------------------------------------
* Circuit, load and tester
* ----------------------------------------------------------------------
* SENSE tied to X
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

* tester channel holding the pad at 0.9 V
VTESTER   TESTER  0       0.9
RTESTER   TESTER  PAD     1k
CTESTER   PAD     0       100p

* KLU takes about a quarter less time an operating point than Sparse.
* Direct Newton fails on the whole circuit from scratch, so the first
* point starts with gmin stepping. The tight reltol lands each continued
* sweep point as close to its root as a fresh operating point.
.options noopiter klu reltol=1e-5

.control
set num_threads=1

* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2

* Only the vectors read below are kept, because a plot of every node
* costs about a quarter of each operating point.
save i(vtester) i(v.xb.viref) v(x) v(xb.xota.vxref) v(rf_bias) v(xb.vg) v(xb.iref) v(xb.icopy) v(tcode) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)

* ----------------------------------------------------------------------
* Trim sweep
* ----------------------------------------------------------------------
* Each code continues from the last, and a code that fails to falls
* back to gmin stepping. A point counts only with a live reference, X
* held at VXREF and RF_BIAS within 10 uV of VG. An operating point that
* fell back to a transient one leaves RF_BIAS millivolts behind VG,
* because R_ISO with C_D (2 us) is the slowest node, so the last test is
* the one that catches it.
dc vcode 0 31 1
let worst = 0
set failed = 0
set tieworst = 0
if length(v(tcode)) < 32
  echo "pad: trim sweep stopped early"
  quit 1
end
* current in the window and hold-over ties (1 ohm each), in nA
let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
if tiehold > tie
  let tie = tiehold
end
if tie > $tieworst
  set tieworst = "$&tie"
end
let code = 0
while code < 32
  let pad = i(vtester)[code]
  let reference = i(v.xb.viref)[code]
  let regulation = abs(v(x)[code] - v(xb.xota.vxref)[code])
  let lag = abs(v(rf_bias)[code] - v(xb.vg)[code])
  let ipad_ua = 1e6*pad
  let iref_ua = 1e6*reference
  let irefnode = v(xb.iref)[code]
  let icopynode = v(xb.icopy)[code]
  echo "trim $&code: ipad $&ipad_ua uA, iref $&iref_ua uA, iref node $&irefnode V, icopy $&icopynode V, x off $&regulation V, rf_bias off $&lag V"
  if reference < 1e-6 or regulation > 0.05 or lag > 1e-5
    echo "pad: dead reference, loop out of regulation or RF_BIAS unsettled at TRIM=$&code"
    let count = $failed + 1
    set failed = "$&count"
  else
    let error = 100*abs(pad/reference - 1)
    if error > worst
      let worst = error
    end
  end
  let code = code + 1
end

* ----------------------------------------------------------------------
* Figure
* ----------------------------------------------------------------------
if $failed > 0
  echo "pad: $failed operating points failed, no figure"
  quit 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "pad: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
echo "pad_error_pct = $&worst"
.endc

.end

* ----------------------------------------------------------------------
* dnl.spice  Distribution mirror DNL over the 8 current codes
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* ----------------------------------------------------------------------
* Supplies and code pins
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

* TRIM = 16, WIDTH = 15, TEST = 00
VTRIM4    TS4     0       {vdd}
VTRIM3    TS3     0       0
VTRIM2    TS2     0       0
VTRIM1    TS1     0       0
VTRIM0    TS0     0       0
VWIDTH3   WS3     0       {vdd}
VWIDTH2   WS2     0       {vdd}
VWIDTH1   WS1     0       {vdd}
VWIDTH0   WS0     0       {vdd}
VTEST1    ES1     0       0
VTEST0    ES0     0       0
RTRIM4    TS4     TRIM4   1k
RTRIM3    TS3     TRIM3   1k
RTRIM2    TS2     TRIM2   1k
RTRIM1    TS1     TRIM1   1k
RTRIM0    TS0     TRIM0   1k
RWIDTH3   WS3     WIDTH3  1k
RWIDTH2   WS2     WIDTH2  1k
RWIDTH1   WS1     WIDTH1  1k
RWIDTH0   WS0     WIDTH0  1k
RTEST1    ES1     TEST1   1k
RTEST0    ES0     TEST0   1k

* current code, stepped below
VCUR2     CS2     0       0
VCUR1     CS1     0       0
VCUR0     CS0     0       0
RCUR2     CS2     CUR2    1k
RCUR1     CS1     CUR1    1k
RCUR0     CS0     CUR0    1k

* ----------------------------------------------------------------------
* Circuit and load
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
RPAD      PAD     0       10Meg

* KLU takes about a quarter less time an operating point than Sparse.
* Direct Newton fails on the whole circuit from scratch, so each code
* starts with gmin stepping. A DC sweep of the code continued from point
* to point was faster, but needs a tight reltol, under which gmin
* stepping failed at two slow mismatch samples (design notes, section 9).
.options noopiter klu

.control
set num_threads=1

* Only the vectors read below are kept, because a plot of every node
* costs about a quarter of each operating point.
save i(v.xb.virep) i(v.xb.viref) v(x) v(xb.xota.vxref) v(rf_bias) v(xb.vg) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)

let supply = @vdd[dc]
let current = vector(8)
set failed = 0
set tieworst = 0
set previous = $curplot

* ----------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------
* Each point needs a new operating point, a live reference, X held at
* VXREF from code 1 on, and RF_BIAS within 10 uV of VG. The last test
* catches an operating point that fell back to a transient one, which
* leaves RF_BIAS behind VG (R_ISO with C_D, 2 us).
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alter VCUR2 dc=bit2*supply
  alter VCUR1 dc=bit1*supply
  alter VCUR0 dc=bit0*supply
  op
  * A point whose gmin stepping failed falls back to a transient
  * operating point, which leaves RF_BIAS behind VG. Such a point is
  * solved once more along another gmin path.
  if abs(v(rf_bias) - v(xb.vg)) > 1e-5
    set failedplot = $curplot
    option gminfactor=3
    op
    option gminfactor=10
    strcmp same $curplot $failedplot
    if $same = 0
      destroy $failedplot
    end
  end
  strcmp same $curplot $previous
  if $same = 0
    echo "dnl: no operating point at CUR=$&code"
    let count = $failed + 1
    set failed = "$&count"
  else
    set previous = $curplot
    * current in the window and hold-over ties (1 ohm each), in nA
    let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
    let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
    if tiehold > tie
      let tie = tiehold
    end
    if tie > $tieworst
      set tieworst = "$&tie"
    end
    let measured = i(v.xb.virep)
    let reference = i(v.xb.viref)
    let current[code] = measured
    let regulation = abs(v(x) - v(xb.xota.vxref))
    if code = 0
      let regulation = 0
    end
    let lag = abs(v(rf_bias) - v(xb.vg))
    let irep_ua = 1e6*measured
    let iref_ua = 1e6*reference
    echo "code $&code: irep $&irep_ua uA, iref $&iref_ua uA, x $&v(x) V, x off $&regulation V, rf_bias off $&lag V"
    if reference < 1e-6 or regulation > 0.05 or lag > 1e-5
      echo "dnl: dead reference, loop out of regulation or RF_BIAS unsettled at CUR=$&code"
      let count = $failed + 1
      set failed = "$&count"
    end
  end
  let code = code + 1
end

* ----------------------------------------------------------------------
* Worst step against the end-point LSB
* ----------------------------------------------------------------------
if $failed > 0
  echo "dnl: $failed operating points failed, no figure"
  quit 1
end
if current[7] - current[0] < 1e-6
  echo "dnl: span under 1 uA, no figure"
  quit 1
end
let lsb = (current[7] - current[0])/7
let worst = 0
let code = 0
while code < 7
  let step = abs((current[code+1] - current[code])/lsb - 1)
  if step > worst
    let worst = step
  end
  let code = code + 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "dnl: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
echo "dnl_lsb = $&worst"
.endc

.end

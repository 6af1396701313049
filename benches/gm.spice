* ----------------------------------------------------------------------
* gm.spice  LNA unit gm over temperature, trim fixed
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* Direct Newton fails here and costs about 1 s an operating point
* before gmin stepping takes over, so start with gmin stepping.
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

* ----------------------------------------------------------------------
* Code pins, 1 kohm each
* ----------------------------------------------------------------------
* TRIM = 16, WIDTH = 7 (8 units), CUR = 4 (1.2 mA), TEST = 00
VTRIM4    TRIM4S  0       {vdd}
VTRIM3    TRIM3S  0       0
VTRIM2    TRIM2S  0       0
VTRIM1    TRIM1S  0       0
VTRIM0    TRIM0S  0       0
VWIDTH3   WIDTH3S 0       0
VWIDTH2   WIDTH2S 0       {vdd}
VWIDTH1   WIDTH1S 0       {vdd}
VWIDTH0   WIDTH0S 0       {vdd}
VCUR2     CUR2S   0       {vdd}
VCUR1     CUR1S   0       0
VCUR0     CUR0S   0       0
VTEST1    TEST1S  0       0
VTEST0    TEST0S  0       0

RTRIM4    TRIM4S  TRIM4   1k
RTRIM3    TRIM3S  TRIM3   1k
RTRIM2    TRIM2S  TRIM2   1k
RTRIM1    TRIM1S  TRIM1   1k
RTRIM0    TRIM0S  TRIM0   1k
RWIDTH3   WIDTH3S WIDTH3  1k
RWIDTH2   WIDTH2S WIDTH2  1k
RWIDTH1   WIDTH1S WIDTH1  1k
RWIDTH0   WIDTH0S WIDTH0  1k
RCUR2     CUR2S   CUR2    1k
RCUR1     CUR1S   CUR1    1k
RCUR0     CUR0S   CUR0    1k
RTEST1    TEST1S  TEST1   1k
RTEST0    TEST0S  TEST0   1k

* ----------------------------------------------------------------------
* Circuit, LNA and pad meter
* ----------------------------------------------------------------------
XBENCH    VDD 0 VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X X espyn_bench
* In DC no code edge exists, so WIN is low. This tie holds WINB, the
* input of WIN's driver, at VDD, so WIN's own driver holds it low,
* because with the window's timers free gmin and source stepping can
* find no operating point and fall back to a transient one. A tie on
* WIN itself took the driver's off leakage (9 nA at 85 C), where this
* one carries only what the window logic drives into WINB.
RWINTIE   xbench.xsettle.winb VDD 1
* In DC the hold-over has also run out, so its timer sits at VDD. This
* tie holds it there, which keeps the follower off through gmin stepping
* and cuts an operating point's iterations by about 2.5 (design notes,
* section 8.6).
RTLTIE    xbench.xsettle.rtail VDD 1
XLNA      VLNA    0       RF_BIAS CAS3 CAS2 CAS1 CAS0 lna_core
RPAD      PAD     0       10meg

.control
set noaskquit
set failed = 0
set previous = none
set tieworst = 0

* ----------------------------------------------------------------------
* Temperature sweep
* ----------------------------------------------------------------------
* gm is the fixed unit's input device (m = 50), read from the model at
* each operating point. 27 C goes first as the reference.
foreach celsius 27 -40 85
  set temp = $celsius
  op
  strcmp same $curplot $previous
  set previous = $curplot
  let regulation = abs(v(x) - v(xbench.xota.vxref))
  if $same = 0 or regulation > 0.05
    echo "gm: no regulated operating point at $celsius C"
    let count = $failed + 1
    set failed = "$&count"
  else
    * current in the window and hold-over ties (1 ohm each), in nA
    let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
    let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
    if tiehold > tie
      let tie = tiehold
    end
    if tie > $tieworst
      set tieworst = "$&tie"
    end
    let gm = @m.xlna.xin0.msky130_fd_pr__nfet_01v8[gm]
    let current = -1e3*(i(vlna) + i(v.xbench.vivlna))
    echo "gm: $celsius C, LNA $&current mA, unit gm $&gm S"
    if $celsius = 27
      set reference = "$&gm"
      set worst = 0
    else
      let drift = 100*abs(gm/$reference - 1)
      if drift > $worst
        set worst = "$&drift"
      end
    end
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $failed > 0
  echo "gm: $failed operating points failed, no figure"
  quit 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "gm: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
echo "drift_pct = $worst"
.endc

.end

* ----------------------------------------------------------------------
* psrr.spice  RF_BIAS and LNA current against supply ripple
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* Direct Newton fails here and costs about 1 s an operating point
* before gmin stepping takes over, so start with gmin stepping.
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu keepopinfo

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* Both supplies carry the same ripple, as they do on one rail.
VDD       VDD     0       {vdd} ac 1
VLNA      VLNA    0       {vdd} ac 1

* ----------------------------------------------------------------------
* Code pins, 1 kohm each
* ----------------------------------------------------------------------
* TRIM = 16 and TEST = 00. The .control loop sets WIDTH and CUR.
VTRIM4    TRIM4S  0       {vdd}
VTRIM3    TRIM3S  0       0
VTRIM2    TRIM2S  0       0
VTRIM1    TRIM1S  0       0
VTRIM0    TRIM0S  0       0
VWIDTH3   WIDTH3S 0       0
VWIDTH2   WIDTH2S 0       0
VWIDTH1   WIDTH1S 0       0
VWIDTH0   WIDTH0S 0       0
VCUR2     CUR2S   0       0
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
let supply = @vdd[dc]
set failed = 0
set tieworst = 0
set worstdc = 999
set worsthf = 999
set worstlnadc = 0
set worstlnahf = 0

* ----------------------------------------------------------------------
* Ripple at 10 Hz and 1 MHz at the widest and narrowest banks
* ----------------------------------------------------------------------
* 10 Hz stands for DC. Rejection is the supply ripple over the RF_BIAS
* ripple, and the LNA figure its current ripple per volt of supply.
foreach width 0 15
  foreach current 1 7
    let level = floor($width/8)*supply
    alter vwidth3 dc = $&level
    let level = (floor($width/4) - 2*floor($width/8))*supply
    alter vwidth2 dc = $&level
    let level = (floor($width/2) - 2*floor($width/4))*supply
    alter vwidth1 dc = $&level
    let level = ($width - 2*floor($width/2))*supply
    alter vwidth0 dc = $&level
    let level = floor($current/4)*supply
    alter vcur2 dc = $&level
    let level = (floor($current/2) - 2*floor($current/4))*supply
    alter vcur1 dc = $&level
    let level = ($current - 2*floor($current/2))*supply
    alter vcur0 dc = $&level
    * The AC analysis keeps its own operating point as the plot before
    * its own, so no operating point of the bench's own is solved.
    ac dec 1 10 1meg
    set acplot = $curplot
    setplot previous
    let isop = length(v(x)) = 1
    set isop = "$&isop"
    * current in the window and hold-over ties (1 ohm each), in nA
    let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
    let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
    if tiehold > tie
      let tie = tiehold
    end
    if tie > $tieworst
      set tieworst = "$&tie"
    end
    let ilna_dc = -i(vlna) - i(v.xbench.vivlna)
    let regulation = abs(v(x) - v(xbench.xota.vxref))
    set ilnadc = "$&ilna_dc"
    set offset = "$&regulation"
    setplot $acplot
    let dcfault = 0
    if $isop = 0
      echo "psrr: no operating point kept at WIDTH=$width CUR=$current"
      let dcfault = 1
    end
    if $ilnadc < 2e-4 or $offset > 0.05
      echo "psrr: LNA off or loop out of regulation at WIDTH=$width CUR=$current"
      let dcfault = 1
    end
    if dcfault > 0
      let count = $failed + 1
      set failed = "$&count"
    else
      if length(frequency) ne 6
        echo "psrr: no AC result at WIDTH=$width CUR=$current"
        let count = $failed + 1
        set failed = "$&count"
      else
        let ilna_ac = -i(vlna) - i(v.xbench.vivlna)
        let vrf = v(rf_bias)

        * ripple figures
        if $ilnadc <= 0 or vecmin(mag(vrf)) <= 0
          echo "psrr: no LNA current or no ripple on RF_BIAS"
          quit 1
        end
        let rejection = -20*log10(mag(vrf))
        let lna = 100*mag(ilna_ac)/$ilnadc
        let rejection_dc = rejection[0]
        let rejection_hf = rejection[length(rejection) - 1]
        let lna_dc = lna[0]
        let lna_hf = lna[length(lna) - 1]
        echo "psrr point: $&rejection_dc dB and $&rejection_hf dB, $&lna_dc %/V and $&lna_hf %/V"
        if rejection_dc < $worstdc
          set worstdc = "$&rejection_dc"
        end
        if rejection_hf < $worsthf
          set worsthf = "$&rejection_hf"
        end
        if lna_dc > $worstlnadc
          set worstlnadc = "$&lna_dc"
        end
        if lna_hf > $worstlnahf
          set worstlnahf = "$&lna_hf"
        end
        * end of ripple figures
      end
    end
    destroy all
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $failed > 0 or $worstdc > 998
  echo "psrr: $failed points failed, no figures"
  quit 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "psrr: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
echo "rejection_dc_db = $worstdc"
echo "rejection_1mhz_db = $worsthf"
echo "lna_ripple_dc_pct_v = $worstlnadc"
echo "lna_ripple_1mhz_pct_v = $worstlnahf"
.endc

.end

* ----------------------------------------------------------------------
* noise.spice  RF_BIAS noise at the LNA gate, 1 to 5 MHz
* ----------------------------------------------------------------------

.include benches/lna_core.spice
.include benches/espyn_bench.spice

* KLU gives wrong .noise results. Direct Newton fails here and costs
* about 1 s an operating point before gmin stepping takes over, so
* start with gmin stepping. Each noise analysis keeps its operating
* point as a plot (keepopinfo), for the tie currents.
.options sparse noopiter keepopinfo

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}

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

* ----------------------------------------------------------------------
* Noise input reference
* ----------------------------------------------------------------------
* .noise needs an AC source as its input. This one drives nothing, and
* only the output density is used.
VNREF     NREF    0       dc 0 ac 1
RNREF     NREF    0       1k

.control
set noaskquit
let supply = @vdd[dc]
set supply = "$&supply"
set worst = 0
set worstrb = 0
set failed = 0
set tieworst = 0

* ----------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------
* The density at the gate less the LNA's own sources (R_B, source,
* coils and the 32 LNA devices) is the noise that RF_BIAS brings.
foreach current 1 2 3 4 5 6 7
  foreach width 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    destroy all
    let level = floor($width/8)*$supply
    alter vwidth3 dc = $&level
    let level = (floor($width/4) - 2*floor($width/8))*$supply
    alter vwidth2 dc = $&level
    let level = (floor($width/2) - 2*floor($width/4))*$supply
    alter vwidth1 dc = $&level
    let level = ($width - 2*floor($width/2))*$supply
    alter vwidth0 dc = $&level
    let level = floor($current/4)*$supply
    alter vcur2 dc = $&level
    let level = (floor($current/2) - 2*floor($current/4))*$supply
    alter vcur1 dc = $&level
    let level = ($current - 2*floor($current/2))*$supply
    alter vcur0 dc = $&level
    noise v(xlna.g) vnref lin 5 1meg 5meg 1
    * A point whose gmin stepping failed falls back to a transient
    * operating point, which leaves RF_BIAS behind VG. Such a point is
    * solved once more along another gmin path.
    strcmp done $curplot noise2
    if $done = 0
      setplot op1
      if abs(v(rf_bias) - v(xbench.vg)) > 1e-5
        destroy all
        option gminfactor=3
        noise v(xlna.g) vnref lin 5 1meg 5meg 1
        option gminfactor=10
      end
      setplot noise2
    end
    strcmp done $curplot noise2
    if $done ne 0
      echo "noise: no result at WIDTH=$width CUR=$current"
      let count = $failed + 1
      set failed = "$&count"
    else
      * The noise analysis keeps its operating point (keepopinfo) as op1,
      * the first plot after destroy all; it gives the tie currents.
      setplot op1
      if abs(v(rf_bias) - v(xbench.vg)) > 1e-5
        echo "noise: RF_BIAS unsettled at WIDTH=$width CUR=$current"
        let count = $failed + 1
        set failed = "$&count"
      end
      * current in the window and hold-over ties (1 ohm each), in nA
      let tie = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.winb)))
      let tiehold = 1e9*vecmax(abs(v(vdd) - v(xbench.xsettle.rtail)))
      if tiehold > tie
        let tie = tiehold
      end
      if tie > $tieworst
        set tieworst = "$&tie"
      end
      setplot noise1

      * LNA's own sources
      let rb = onoise_r.xlna.xrb.rbody^2 + onoise_r.xlna.xrb.rhead^2
      let own = rb + onoise_r.xlna.rsrc^2 + onoise_r.xlna.rlg^2
      let own = own + onoise_r.xlna.rls^2 + onoise_r.xlna.rld^2
      foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let own = own + onoise.m.xlna.xin{$unit}.msky130_fd_pr__nfet_01v8^2
        let own = own + onoise.m.xlna.xcas{$unit}.msky130_fd_pr__nfet_01v8^2
      end

      let rest = onoise_spectrum^2 - own
      if vecmin(rest) < 0 or vecmin(own) <= 0
        echo "noise: LNA sources exceed the total at WIDTH=$width CUR=$current"
        let count = $failed + 1
        set failed = "$&count"
      else
        let density = 1e9*vecmax(sqrt(rest))
        let density_rb = 1e9*vecmax(sqrt(rb))
        if density > $worst
          set worst = "$&density"
          let rest_density = sqrt(rest)
          let total_density = onoise_spectrum
          echo "# width $width" > noise_worst.dat
          echo "# current $current" >> noise_worst.dat
          echo "# columns frequency rest total" >> noise_worst.dat
          set wr_singlescale
          set appendwrite
          wrdata noise_worst.dat rest_density total_density
        end
        if density_rb > $worstrb
          set worstrb = "$&density_rb"
        end
      end
    end
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if $failed > 0
  echo "noise: $failed points failed, no figures"
  quit 1
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "noise: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
echo "vn_nv = $worst"
echo "rb_noise_nv = $worstrb"
.endc

.end

* model_bias.spice  Reference, distribution and OTA in a closed loop

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VTRIM4    TRIM4   0       {vdd}
VTRIM3    TRIM3   0       0
VTRIM2    TRIM2   0       0
VTRIM1    TRIM1   0       0
VTRIM0    TRIM0   0       0
VCUR2     CUR2    0       0
VCUR1     CUR1    0       0
VCUR0     CUR0    0       {vdd}
VTEST1    TEST1   0       0
VTEST0    TEST0   0       0

* A transconductance stands in for the replica, so the loop is closed
* without it. Sweeping its offset walks VG across the replica's range
* while the OTA holds X, which gives the loop's residual at every VG.
VLEG      X       XP      0
GPLANT    XP      0       VG      VOFF    1m
VOFF      VOFF    0       0.5

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
XREF      VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF_M espyn_ref
VIREF     IREF    IREF_M  0
XDIST     VDD 0 IREF CUR2 CUR1 CUR0 X ICOPY VBP espyn_dist
XOTA      VDD 0 VDD X X VG RF_BIAS VBP IREF CUR2 CUR1 CUR0 0 espyn_ota
XMUX      VDD 0 ICOPY RF_BIAS PAD PAD TEST1 TEST0 VBP IREF espyn_mux
RPAD      PAD     0       10meg

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10

* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2
let supply = @vdd[dc]

* ----------------------------------------------------------------------
* Trim law
* ----------------------------------------------------------------------
alter vtrim4 dc = 0
op
let reference = i(viref)
echo "trim_point 0 $&reference"
alter vtrim4 dc = supply
alter vtrim3 dc = supply
alter vtrim2 dc = supply
alter vtrim1 dc = supply
alter vtrim0 dc = supply
op
let reference = i(viref)
echo "trim_point 31 $&reference"
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let reference = i(viref)
echo "trim_point 16 $&reference"

* ----------------------------------------------------------------------
* Legs and OTA against X
* ----------------------------------------------------------------------
foreach current @CURRENTS@
  let bits = $current
  alter vcur2 dc = supply*(floor(bits/4) % 2)
  alter vcur1 dc = supply*(floor(bits/2) % 2)
  alter vcur0 dc = supply*(bits % 2)
  op
  let vxref = v(xota.vxref)
  let reference = i(viref)
  echo "drain_reference $current $&vxref $&reference"
  * The tight reltol lands each continued sweep point as close to its
  * root as a fresh operating point, and holds for the sweep alone.
  option reltol=1e-5
  dc voff 0.3 1.1 0.2
  option reltol=1e-3
  let leg = i(vleg)
  let drain = v(x)
  let drain_reference = v(xota.vxref)
  let gate = v(vg)
  let reference = i(viref)
  wrdata bias_$current leg drain drain_reference gate reference
end
.endc

.end

* ----------------------------------------------------------------------
* sigma_ref.spice  Trim readings of repeated references
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* Supply and trim pins
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}

* The swept step reads codes 0, 1, 2, 4, 8, 16 and 31 in turn, so each
* trim bit is high alone at step k + 1 and with all others at step 6.
VSTEP     STEP    0       0
BTRIM4    TS4     0       V = {vdd}*(u(v(step)-4.5)-u(v(step)-5.5)+u(v(step)-5.5))
BTRIM3    TS3     0       V = {vdd}*(u(v(step)-3.5)-u(v(step)-4.5)+u(v(step)-5.5))
BTRIM2    TS2     0       V = {vdd}*(u(v(step)-2.5)-u(v(step)-3.5)+u(v(step)-5.5))
BTRIM1    TS1     0       V = {vdd}*(u(v(step)-1.5)-u(v(step)-2.5)+u(v(step)-5.5))
BTRIM0    TS0     0       V = {vdd}*(u(v(step)-0.5)-u(v(step)-1.5)+u(v(step)-5.5))
RTRIM4    TS4     TRIM4   1k
RTRIM3    TS3     TRIM3   1k
RTRIM2    TS2     TRIM2   1k
RTRIM1    TS1     TRIM1   1k
RTRIM0    TS0     TRIM0   1k

* ----------------------------------------------------------------------
* Copies, each sinking from its own source
* ----------------------------------------------------------------------
* The source stands for the distribution's cascode gate line, which
* sits 1.15 V under VDD at 10 uA (tt, 27 C, 1.80 V).
@COPIES@

* KLU and one DC sweep, as in the distribution deck
* The tight reltol lands each continued sweep point as close to its
* root as a fresh operating point.
.options klu reltol=1e-5

.control
set num_threads=1
* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2
dc vstep 0 6 1
let codes = vector(7)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
foreach step 0 1 2 3 4 5 6
  let code = codes[$step]
  foreach copy @INDICES@
    let reference = -i(viref$copy)[$step]
    echo "ref_point $&code $copy $&reference"
  end
end
.endc

.end

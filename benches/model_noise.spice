* model_noise.spice  Noise densities of the replica, the legs and R_ISO

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include benches/lna_core.spice

* KLU gives wrong .noise results
.options sparse

* ----------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VLNA      VLNA    0       {vdd}
VTRIM4    TRIM4   0       {vdd}
VTRIM3    TRIM3   0       0
VTRIM2    TRIM2   0       0
VTRIM1    TRIM1   0       0
VTRIM0    TRIM0   0       0
VCUR2     CUR2    0       {@CURRENT@ > 3 ? vdd : 0}
VCUR1     CUR1    0       {(@CURRENT@ % 4) > 1 ? vdd : 0}
VCUR0     CUR0    0       {(@CURRENT@ % 2) > 0 ? vdd : 0}
RW3       WIDTH3  0       1k
RW2       WIDTH2  0       1k
RW1       WIDTH1  0       1k
RW0       WIDTH0  0       1k
VCAS3     LCAS3   0       0
VCAS2     LCAS2   0       0
VCAS1     LCAS1   0       0
VCAS0     LCAS0   0       0

* ----------------------------------------------------------------------
* Replica at WIDTH = 0, gate at its operating point
* ----------------------------------------------------------------------
* A unity transresistance reads the drain current as a voltage, because
* .noise needs a node for its output.
VGATE     VG      0       @GATE@ ac 1
VXREP     XREP    0       @DRAIN@
XREP      VDD     0       VDD     VG      XREP    WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         0       CAS3    CAS2    CAS1    CAS0    espyn_replica
HREP      REPLICA 0       VXREP   1

* ----------------------------------------------------------------------
* Reference and distribution, leg into X held
* ----------------------------------------------------------------------
XREF      VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF espyn_ref
XDIST     VDD 0 IREF CUR2 CUR1 CUR0 XLEG ICOPY VBP espyn_dist
VXLEG     XLEG    0       @DRAIN@
HLEG      LEG     0       VXLEG   1

* .noise needs an input source, though the leg's input is its own noise
VQUIET    QUIET   0       0 ac 1
RQUIET    QUIET   0       1k
VPAD      ICOPY   0       0.9

* ----------------------------------------------------------------------
* R_ISO into the LNA decoupling, VG held by a source
* ----------------------------------------------------------------------
VISO      VGI     0       @GATE@ ac 1
XOTA      VDD 0 VLNA XLEG XLEG VGI RF_BIAS VBP IREF CUR2 CUR1 CUR0 0 espyn_ota
XLNA      VLNA    0       RF_BIAS LCAS3   LCAS2   LCAS1   LCAS0   lna_core

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10

* ----------------------------------------------------------------------
* Densities and the isolation transfer
* ----------------------------------------------------------------------
* Each noise run leaves a spectrum plot and an integral plot, so the
* spectra are noise1, noise3 and noise5.
noise v(replica) vgate dec 20 100k 10meg
setplot noise1
let replica_input = inoise_spectrum
wrdata noise_replica replica_input

noise v(leg) vquiet dec 20 100k 10meg
setplot noise3
let leg = onoise_spectrum
wrdata noise_leg leg

noise v(rf_bias) viso dec 20 100k 10meg
setplot noise5
let isolation_noise = onoise_spectrum
wrdata noise_isolation isolation_noise

ac dec 20 100k 10meg
let isolation_gain = mag(v(rf_bias))
wrdata noise_transfer isolation_gain
.endc

.end

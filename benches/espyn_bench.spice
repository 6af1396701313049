* ----------------------------------------------------------------------
* espyn_bench.spice  Espyn top with current meters for the benches
* ----------------------------------------------------------------------
* Connected exactly as espyn_top, with a 0 V meter in IREF, in the
* replica leg (IREP) and in the VLNA pin, and SENSE brought out so the
* loop bench can open the loop between X and SENSE. Other benches tie
* SENSE to X. The VLNA pin shares the LNA's supply, so the benches take
* the LNA current as that supply's current less this meter's. The
* follower's and the pad buffer's feedback gates (RF_SENSE, PAD_SENSE)
* hang from RF_BIAS and PAD through 0 V sources, which the loop bench
* drives with AC to break those two loops.

.subckt espyn_bench VDD VSS VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD X SENSE

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
XREF      VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF_M espyn_ref
XDIST     VDD VSS IREF CUR2 CUR1 CUR0 X_M ICOPY VBP espyn_dist
XREPLICA  VDD VSS VLNA_M VG X WIDTH3 WIDTH2 WIDTH1 WIDTH0 WIN CAS3 CAS2 CAS1 CAS0 espyn_replica
XOTA      VDD VSS VLNA_M SENSE X VG RF_BIAS VBP IREF CUR2 CUR1 CUR0 HOLD espyn_ota
XSETTLE   VDD VSS VG RF_BIAS RF_SENSE VBP IREF WIDTH3 WIDTH2 WIDTH1 WIDTH0 CUR2 CUR1 CUR0 HOLD WIN espyn_settle
XHOLD     VDD VSS VBP HOLD espyn_hold
XMUX      VDD VSS ICOPY RF_BIAS PAD PAD_SENSE TEST1 TEST0 VBP IREF espyn_mux

* ----------------------------------------------------------------------
* Meters
* ----------------------------------------------------------------------
VIREF     IREF    IREF_M  0
VIREP     X_M     X       0
VIVLNA    VLNA    VLNA_M  0

* ----------------------------------------------------------------------
* Probe points of the follower and pad buffer loops
* ----------------------------------------------------------------------
* The driven side on the plus terminal, so the current through each
* flows from the driven node to the gate
VRFSENSE  RF_BIAS RF_SENSE  0
VPADSENSE PAD     PAD_SENSE 0

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWIREF    IREF    VSS     20f
CWVBP     VBP     VSS     30f
CWX       X       VSS     20f
CWVG      VG      VSS     30f
CWICOPY   ICOPY   VSS     30f
CWRF      RF_BIAS VSS     50f

.ends espyn_bench

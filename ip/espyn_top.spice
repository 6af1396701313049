* ----------------------------------------------------------------------
* espyn_top.spice  Espyn LNA bias generator, top level
* ----------------------------------------------------------------------

.subckt espyn_top VDD VSS VLNA TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WIDTH3 WIDTH2 WIDTH1 WIDTH0
+ CUR2 CUR1 CUR0 TEST1 TEST0 RF_BIAS CAS3 CAS2 CAS1 CAS0 PAD

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
XREF      VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF espyn_ref
XDIST     VDD VSS IREF CUR2 CUR1 CUR0 X ICOPY VBP espyn_dist
XREPLICA  VDD VSS VLNA VG X WIDTH3 WIDTH2 WIDTH1 WIDTH0 WIN CAS3 CAS2 CAS1 CAS0 espyn_replica
* SENSE is tied to X here, and the loop bench opens the loop between them.
XOTA      VDD VSS VLNA X X VG RF_BIAS VBP IREF CUR2 CUR1 CUR0 HOLD espyn_ota
XSETTLE   VDD VSS VG RF_BIAS RF_BIAS VBP IREF WIDTH3 WIDTH2 WIDTH1 WIDTH0 CUR2 CUR1 CUR0 HOLD WIN espyn_settle
XHOLD     VDD VSS VBP HOLD espyn_hold
XMUX      VDD VSS ICOPY RF_BIAS PAD PAD TEST1 TEST0 VBP IREF espyn_mux

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
CWIREF    IREF    VSS     20f
CWVBP     VBP     VSS     30f
CWX       X       VSS     20f
CWVG      VG      VSS     30f
CWICOPY   ICOPY   VSS     30f
CWRF      RF_BIAS VSS     50f

.ends espyn_top

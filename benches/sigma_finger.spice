* ----------------------------------------------------------------------
* sigma_finger.spice  Replica fingers and LNA units swept over VG
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* One copy
* ----------------------------------------------------------------------
* The replica runs its fixed unit alone (WIDTH = 0). The LNA unit is
* the pair of lna_core, with its source coil and coil resistance.
.subckt sigma_finger_copy VDD VSS VG X DLNA
RW3       WIDTH3  VSS     1k
RW2       WIDTH2  VSS     1k
RW1       WIDTH1  VSS     1k
RW0       WIDTH0  VSS     1k
XREP      VDD     VSS     VDD     VG      X       WIDTH3  WIDTH2  WIDTH1  WIDTH0
+         VSS     CAS3    CAS2    CAS1    CAS0    espyn_replica
XLIN      LMID    VG      LS      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCAS     DLNA    VDD     LMID    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
LLS       LS      LSR     0.8n
RLS       LSR     VSS     sky130_fd_pr__res_generic_m5 w=10 l=436
.ends sigma_finger_copy

* ----------------------------------------------------------------------
* Supply and gate
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VG        VG      0       0.6

* ----------------------------------------------------------------------
* Copies, each drain held at VDD - 0.3 V by its own source
* ----------------------------------------------------------------------
@COPIES@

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
dc vg @START@ @STOP@ @STEP@
foreach copy @INDICES@
  let finger$copy = -i(vx$copy)
  let unit$copy = -i(vdlna$copy)
end
set wr_vecnames
set wr_singlescale
wrdata @TABLE@ @VECTORS@
.endc

.end

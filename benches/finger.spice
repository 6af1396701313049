* ----------------------------------------------------------------------
* finger.spice  Replica finger against one LNA unit
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VG        VG      0       0.6
VDREP     DREP    0       {vdd-0.3}
VDLNA     DLNA    0       {vdd-0.3}

* ----------------------------------------------------------------------
* Replica, fixed unit only
* ----------------------------------------------------------------------
RW3       WIDTH3  0       1k
RW2       WIDTH2  0       1k
RW1       WIDTH1  0       1k
RW0       WIDTH0  0       1k
XREP      VDD     0       VDD     VG      DREP    WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         0       CAS3    CAS2    CAS1    CAS0    espyn_replica

* ----------------------------------------------------------------------
* One LNA unit, as in lna_core
* ----------------------------------------------------------------------
XLIN      LMID    VG      LS      0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCAS     DLNA    VDD     LMID    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
LLS       LS      LSR     0.8n
RLS       LSR     0       sky130_fd_pr__res_generic_m5 w=10 l=436

.control
set noaskquit

* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9). A continued
* point stops once Newton's update is inside reltol; at 1e-5 the larger
* currents stood up to 1e-5 of their value off a fresh operating point,
* and at 1e-7 within 2e-7, as two fresh solutions agree.
set ngbehavior=a
source benches/continuation.spice
setcirc 2
option reltol=1e-7

* ----------------------------------------------------------------------
* VG sweep
* ----------------------------------------------------------------------
* One LNA unit runs from 0.3 mA / 16 (16 units at code 1) up to 2.1 mA
* (one unit at code 7), so the error is judged only over that span.
dc VG 0.1 1.5 0.005
let ilna = -i(vdlna)
let irep = -i(vdrep)
let lowest = 0.3m / 16
let highest = 2.1m
if vecmin(ilna) > lowest
  echo "finger: sweep starts above the lowest unit current"
  quit 1
end
if vecmax(ilna) < highest
  echo "finger: sweep ends below the highest unit current"
  quit 1
end
let inside = (ilna ge lowest) and (ilna le highest)
let error = 100 * abs(50 * irep / ilna - 1) * inside
let worst = vecmax(error)
echo "finger_error_pct = $&worst"
.endc

.end

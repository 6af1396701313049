* model_finger.spice  Replica finger, LNA unit and body effect against VG

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include benches/lna_core.spice

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VG        VG      0       0.6
VDREP     DREP    0       {vdd-@XLOW@}
VLNA      VLNA    0       {vdd}

* ----------------------------------------------------------------------
* Replica and LNA at WIDTH = 0
* ----------------------------------------------------------------------
RW3       WIDTH3  0       1k
RW2       WIDTH2  0       1k
RW1       WIDTH1  0       1k
RW0       WIDTH0  0       1k
XREP      VDD     0       VDD     VG      DREP    WIDTH3 WIDTH2 WIDTH1 WIDTH0
+         0       CAS3    CAS2    CAS1    CAS0    espyn_replica
XLNA      VLNA    0       VG      LCAS3   LCAS2   LCAS1   LCAS0   lna_core
VLCAS3    LCAS3   0       0
VLCAS2    LCAS2   0       0
VLCAS1    LCAS1   0       0
VLCAS0    LCAS0   0       0

* ----------------------------------------------------------------------
* Bare finger for the body effect
* ----------------------------------------------------------------------
* The replica's source and the LNA's sit a few mV above the bulk at the
* wide codes, and neither cell lets a bench move one without the other.
XBIN      BMID    VG      BS      0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBCAS     BD      VDD     BMID    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBD       BD      0       {vdd-0.3}
VBS       BS      0       0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10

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
let supply = @vdd[dc]

* ----------------------------------------------------------------------
* VG sweeps at two replica drains and two bare-finger sources
* ----------------------------------------------------------------------
dc vg 0.35 1.15 0.002
let replica = -i(vdrep)
let replica_source = v(xrep.s)
let unit = -i(vlna)
let unit_source = v(xlna.s)
let unit_drain = v(xlna.d)
let bare = -i(vbd)
wrdata finger_near.dat replica replica_source unit unit_source unit_drain bare

* The LNA stays at VDD, because VLNA is also its fixed cascode's gate.
let drain = supply - @XHIGH@
alter vdrep dc = drain
alter vbs dc = @LIFT@
dc vg 0.35 1.15 0.002
let replica = -i(vdrep)
let replica_source = v(xrep.s)
let unit = -i(vlna)
let unit_source = v(xlna.s)
let unit_drain = v(xlna.d)
let bare = -i(vbd)
wrdata finger_far.dat replica replica_source unit unit_source unit_drain bare
.endc

.end

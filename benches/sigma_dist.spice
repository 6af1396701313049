* ----------------------------------------------------------------------
* sigma_dist.spice  Copy and leg currents of repeated distribution mirrors
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* One copy
* ----------------------------------------------------------------------
* The reference is replaced by a 10 uA sink, and RF_BIAS by a source,
* because only the mirror ratios are read here.
.subckt sigma_dist_copy VDD VSS CUR2 CUR1 CUR0 TEST1 TEST0 X PAD
XDIST     VDD     VSS     IREF    CUR2    CUR1    CUR0    X       ICOPY   VBP espyn_dist
XMUX      VDD     VSS     ICOPY   RF_BIAS PAD     PAD     TEST1   TEST0   VBP IREF espyn_mux
IIN       IREF    VSS     10u
VRF       RF_BIAS VSS     0.6
.ends sigma_dist_copy

* ----------------------------------------------------------------------
* Supplies and code pins
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}

* TEST = 01, and CUR decoded from the swept code
VTEST1    ES1     0       0
VTEST0    ES0     0       {vdd}
VCODE     CODE    0       0
BCUR2     CS2     0       V = {vdd}*u(v(code)-3.5)
BCUR1     CS1     0       V = {vdd}*(u(v(code)-1.5)-u(v(code)-3.5)+u(v(code)-5.5))
BCUR0     CS0     0       V = {vdd}*(u(v(code)-0.5)-u(v(code)-1.5)+u(v(code)-2.5)
+         -u(v(code)-3.5)+u(v(code)-4.5)-u(v(code)-5.5)+u(v(code)-6.5))
RTEST1    ES1     TEST1   1k
RTEST0    ES0     TEST0   1k
RCUR2     CS2     CUR2    1k
RCUR1     CS1     CUR1    1k
RCUR0     CS0     CUR0    1k

* ----------------------------------------------------------------------
* Copies, each with X at VDD - 0.3 V and its pad at 0.9 V
* ----------------------------------------------------------------------
@COPIES@

* KLU halves the run time at 20 copies. Direct Newton fails from
* scratch, so the first point starts with gmin stepping. The sweep
* continues each point from the last, and the tight reltol lands it as
* close to its root as a fresh operating point.
.options noopiter klu reltol=1e-5

.control
set num_threads=1
* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2
dc vcode 0 7 1
foreach current 0 1 2 3 4 5 6 7
  foreach copy @INDICES@
    let leg = i(vx$copy)[$current]
    let pad = i(vpad$copy)[$current]
    echo "dist_point $current $copy $&leg $&pad"
  end
end
.endc

.end

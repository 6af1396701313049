* trim_point.spice  Reference at the trimmed code

* ----------------------------------------------------------------------
* Models, cells and circuit
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
@CELLS@
.include benches/lna_core.spice
.include benches/espyn_bench.spice
.include benches/trim_circuit.spice

* Direct Newton fails on the whole circuit and costs about 1 s an
* operating point before gmin stepping takes over, so start with it.
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu

.control
set num_threads=1
save i(v.xb.viref)
alter vtrimcode dc = @TRIMMED@
op
let reference = i(v.xb.viref)
echo "code_point @TRIMMED@ $&reference"
.endc

.end

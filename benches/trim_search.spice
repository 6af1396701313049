* trim_search.spice  Pad current at the asked trim codes, 27 C and 1.80 V

* ----------------------------------------------------------------------
* Models, cells and circuit
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
@CELLS@
.include benches/lna_core.spice
.include benches/espyn_bench.spice
.include benches/trim_circuit.spice

* die temperature, read back for the tester log
BTEMP     trim_temp 0     V=temper

* ----------------------------------------------------------------------
* Pad readings
* ----------------------------------------------------------------------
* KLU takes about a quarter less time an operating point than Sparse.
* Direct Newton fails on the whole circuit from scratch, so each reading
* starts with gmin stepping.
.options noopiter klu

.control
set num_threads=1
save i(vtester) v(trim_temp)
let supply = @vdd[dc]

foreach code @CODES@
  alter vtrimcode dc = $code
  op
  let pad = i(vtester)
  let temperature = v(trim_temp)
  echo "pad_point $code $&pad $&temperature $&supply"
end
.endc

.end

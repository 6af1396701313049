* trim_search.spice  Pad current at every trim code, 27 C and 1.80 V

* ----------------------------------------------------------------------
* Models, cells and circuit
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
@CELLS@
.include benches/lna_core.spice
.include benches/espyn_bench.spice
.include benches/trim_circuit.spice

* ----------------------------------------------------------------------
* Trim sweep
* ----------------------------------------------------------------------
.control
set num_threads=1
let supply = @vdd[dc]

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  alter vtrim4 dc = supply*(floor(bits/16) % 2)
  alter vtrim3 dc = supply*(floor(bits/8) % 2)
  alter vtrim2 dc = supply*(floor(bits/4) % 2)
  alter vtrim1 dc = supply*(floor(bits/2) % 2)
  alter vtrim0 dc = supply*(bits % 2)
  op
  let pad = i(vtester)
  let reference = i(v.xb.viref)
  echo "pad_point $code $&pad $&reference"
end
.endc

.end

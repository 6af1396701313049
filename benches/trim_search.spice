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
.control
set num_threads=1
let supply = @vdd[dc]

foreach code @CODES@
  let bits = $code
  alter vtrim4 dc = supply*(floor(bits/16) % 2)
  alter vtrim3 dc = supply*(floor(bits/8) % 2)
  alter vtrim2 dc = supply*(floor(bits/4) % 2)
  alter vtrim1 dc = supply*(floor(bits/2) % 2)
  alter vtrim0 dc = supply*(bits % 2)
  op
  let pad = i(vtester)
  let temperature = v(trim_temp)
  echo "pad_point $code $&pad $&temperature $&supply"
end
.endc

.end

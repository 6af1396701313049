* trim_measure.spice  Reference over all codes and LNA at the trimmed code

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
.options noopiter

.control
set num_threads=1
let supply = @vdd[dc]
let trimmed = @TRIMMED@

* ----------------------------------------------------------------------
* Reference at every code
* ----------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  alter vtrim4 dc = supply*(floor(bits/16) % 2)
  alter vtrim3 dc = supply*(floor(bits/8) % 2)
  alter vtrim2 dc = supply*(floor(bits/4) % 2)
  alter vtrim1 dc = supply*(floor(bits/2) % 2)
  alter vtrim0 dc = supply*(bits % 2)
  op
  let reference = i(v.xb.viref)
  echo "code_point $code $&reference"
end

* ----------------------------------------------------------------------
* LNA at the trimmed code
* ----------------------------------------------------------------------
alter vtrim4 dc = supply*(floor(trimmed/16) % 2)
alter vtrim3 dc = supply*(floor(trimmed/8) % 2)
alter vtrim2 dc = supply*(floor(trimmed/4) % 2)
alter vtrim1 dc = supply*(floor(trimmed/2) % 2)
alter vtrim0 dc = supply*(trimmed % 2)

foreach width 0 15
  let bits = $width
  alter vwidth3 dc = supply*(floor(bits/8) % 2)
  alter vwidth2 dc = supply*(floor(bits/4) % 2)
  alter vwidth1 dc = supply*(floor(bits/2) % 2)
  alter vwidth0 dc = supply*(bits % 2)
  foreach current 1 2 3 4 5 6 7
    let bits = $current
    alter vcur2 dc = supply*(floor(bits/4) % 2)
    alter vcur1 dc = supply*(floor(bits/2) % 2)
    alter vcur0 dc = supply*(bits % 2)
    op
    let lna = -i(vlna)
    echo "lna_point $width $current $&lna"
  end
end
.endc

.end

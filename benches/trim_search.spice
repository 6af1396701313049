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
save i(vtester) v(trim_temp) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)
set tieworst = 0
let supply = @vdd[dc]

foreach code @CODES@
  alter vtrimcode dc = $code
  op
  * current in the window and hold-over ties (1 ohm each), in nA
  let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
  let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
  if tiehold > tie
    let tie = tiehold
  end
  if tie > $tieworst
    set tieworst = "$&tie"
  end
  let pad = i(vtester)
  let temperature = v(trim_temp)
  echo "pad_point $code $&pad $&temperature $&supply"
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "trim_search: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
.endc

.end

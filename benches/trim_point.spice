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
save i(v.xb.viref) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)
alter vtrimcode dc = @TRIMMED@
set tieworst = 0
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
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "trim_point: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
let reference = i(v.xb.viref)
echo "code_point @TRIMMED@ $&reference"
.endc

.end

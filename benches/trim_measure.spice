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
* KLU takes about a quarter less time an operating point than Sparse.
.options noopiter klu

.control
set num_threads=1

* DC sweeps continue from point to point only outside the HSPICE
* compatibility mode, which the kit needs while it is read, so the mode
* is left once the circuit is in (design notes, section 9).
set ngbehavior=a
source benches/continuation.spice
setcirc 2
save i(v.xb.viref) i(vlna) i(v.xb.vivlna) v(vdd) v(xb.xsettle.winb) v(xb.xsettle.rtail)
set tieworst = 0
let supply = @vdd[dc]
let trimmed = @TRIMMED@

* ----------------------------------------------------------------------
* Reference at every code
* ----------------------------------------------------------------------
* One sweep over the 32 codes. A code step moves IREF by under 2%, so
* most points converge from the last in a few iterations, where a fresh
* operating point takes several hundred. Where several trim bits turn
* at once the point falls back to gmin stepping.
* The tight reltol lands each continued point as close to its root as a
* fresh operating point, and holds for the sweep alone, because gmin
* stepping can fail under it where it converges at the default.
option reltol=1e-5
dc vtrimcode 0 31 1
option reltol=1e-3
if length(v(tcode)) < 32
  echo "trim_measure: code sweep stopped early"
  quit 1
end
* current in the window and hold-over ties (1 ohm each), in nA
let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
if tiehold > tie
  let tie = tiehold
end
if tie > $tieworst
  set tieworst = "$&tie"
end
let reference = i(v.xb.viref)
let code = 0
while code < 32
  let value = reference[code]
  echo "code_point $&code $&value"
  let code = code + 1
end

* ----------------------------------------------------------------------
* LNA at the trimmed code
* ----------------------------------------------------------------------
alter vtrimcode dc = trimmed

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
    * current in the window and hold-over ties (1 ohm each), in nA
    let tie = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.winb)))
    let tiehold = 1e9*vecmax(abs(v(vdd) - v(xb.xsettle.rtail)))
    if tiehold > tie
      let tie = tiehold
    end
    if tie > $tieworst
      set tieworst = "$&tie"
    end
    let lna = -i(vlna) - i(v.xb.vivlna)
    echo "lna_point $width $current $&lna"
  end
end
* A window or hold-over timer driven at DC would push current into
* its tie, which must carry none.
echo "tie_na = $tieworst"
if $tieworst > 1
  echo "trim_measure: a tie carries $tieworst nA, over 1 nA: the window or its hold-over timer is driven at DC"
  quit 1
end
.endc

.end

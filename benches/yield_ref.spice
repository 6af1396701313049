* yield_ref.spice  Reference trim law against supply at 27 C

* ----------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------
VDD       VDD     0       {vdd}
VTRIM4    TRIM4   0       0
VTRIM3    TRIM3   0       0
VTRIM2    TRIM2   0       0
VTRIM1    TRIM1   0       0
VTRIM0    TRIM0   0       0
VCUR2     CUR2    0       0
VCUR1     CUR1    0       0
VCUR0     CUR0    0       {vdd}

* X follows the swept supply at VDD - 0.3 V, where the loop holds it.
EX        X       XLOW    VDD     0       1
VXLOW     XLOW    0       -0.3

* ----------------------------------------------------------------------
* Reference into its distribution load
* ----------------------------------------------------------------------
XREF      VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF_M espyn_ref
VIREF     IREF    IREF_M  0
XDIST     VDD 0 IREF CUR2 CUR1 CUR0 X ICOPY VBP espyn_dist
VPAD      ICOPY   0       0.9

.control
set noaskquit
option numdgt=10

* ----------------------------------------------------------------------
* Codes 0 and 31 at both supply ends and at the tester's
* ----------------------------------------------------------------------
foreach supply 162 180 198
  let volts = $supply / 100
  alter vdd dc = volts
  alter vcur0 dc = volts
  foreach code 0 31
    let level = volts * $code / 31
    alter vtrim4 dc = level
    alter vtrim3 dc = level
    alter vtrim2 dc = level
    alter vtrim1 dc = level
    alter vtrim0 dc = level
    op
    let reference = i(viref)
    echo "law_point $code $supply $&reference"
  end
end
.endc

.end

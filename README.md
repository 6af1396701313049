# Espyn

Espyn is a trimmed bias generator for the inductively degenerated cascode LNA of a 2.4 GHz low-IF receiver, on SKY130 1.8 V devices. It runs from 1.62 to 1.98 V over -40 to 85 C. A constant-gm beta multiplier makes a 10 uA reference, trimmed once at 27 C by a 5-bit mirror. A 3-bit PMOS distribution mirror scales it by the current code and feeds a 1:50 replica of the LNA, whose input bank switches with the LNA's own width code. An OTA loop moves the replica gate until the replica sinks the programmed current, and that gate voltage reaches the LNA as RF_BIAS. The LNA current therefore holds I_LNA = 50 x 0.6 x CUR x I_REF (0.3 mA per current code) while the width changes over 16 codes. On a width step the replica's own cascodes switch at once, while the LNA's cascode lines turn off at once and turn on only after an RC delay that matches RF_BIAS's own time constant, so the LNA current never overshoots while RF_BIAS moves. A test mux routes a copy of the reference current, or RF_BIAS, to a tester pad.

## 1 Block diagram

```
 TRIM[4:0]          CUR[2:0]                 WIDTH[3:0]
     |                  |                         |
 +---v-----------+ IREF +v---------------+ IREP  +v-------------------+      +------------+
 | espyn_ref     |----->| espyn_dist     |------>| espyn_replica      |  VG  | espyn_ota  |
 | beta mult.    |10 uA | PMOS legs      |  (X)  | 16-unit 1:50 bank  |<-----| SF shift,  |--R_ISO--> RF_BIAS
 | start-up      |      | 3-bit + copy   |       | CAS drivers        |--X-->| 5T OTA, Cc |
 | 5-bit trim    |      | + bias legs    |       +--------+-----------+      +-----+------+
 +---------------+      +------+---------+                |CAS[3:0] to LNA        |VG
                               | ICOPY 10 uA                                     |
                        +------v-------------------------------------------------v--+
              TEST[1:0]>| espyn_mux: transmission gates and decode                    |---> PAD
                        +------------------------------------------------------------+
```

## 2 Ports

The top cell espyn_top (ip/espyn_top.spice) has the ports below. Codes are static CMOS levels on the IP's own supply.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the LNA |
| TRIM4..TRIM0 | in | reference trim code, 0 to 31 |
| WIDTH3..WIDTH0 | in | LNA width, 1 + WIDTH units (1 to 16) |
| CUR2..CUR0 | in | LNA current, CUR x 0.3 mA; 0 turns the LNA off |
| TEST1..TEST0 | in | 00 and 11 pad isolated, 01 reference copy, 10 RF_BIAS |
| RF_BIAS | out | LNA gate bias, through the LNA's bias resistor |
| CAS3..CAS0 | out | cascode gates of the LNA's switched units, VDD on, VSS off |
| PAD | inout | tester pad |

## 3 Results

The table below is taken from `signoff run` as run by .ci/run on a clean clone of commit 5e5870d (22 December 2026), which passed in 24 min 8 s on 8 cores. On signoff/espyn.toml the verdict was SIGNOFF OPEN: every row passed at every corner except the model row, which stands on the pending list because the model is not built yet. On signoff/espyn_ref.toml the verdict was SIGNOFF PASS, with DRC clean in the KLayout deck and in Magic's rules, LVS matched and the layout fault caught. The reference espyn_ref is drawn, and every bench simulates its extraction (capacitance only). The other four cells are schematic, with junction areas and estimated wire loads. In the source column, "extracted" means the drawn reference alone in signoff/espyn_ref.toml, and "schematic" means the whole circuit with the extracted reference and the other cells as schematic. Where a bench runs several cases at a corner (supply ends, ramps, codes, mismatch samples), the worst or the range is given.

| Row | tt | slow | fast | slow_hot | fast_cold | Limit | Source |
|---|---|---|---|---|---|---|---|
| ref_trimmed (uA, 1.62 and 1.98 V) | 10.02 to 10.04 | 9.940 to 9.964 | 9.906 to 9.927 | 9.950 to 9.971 | 9.957 to 9.985 | 9.8 to 10.2 | extracted |
| ref_untrimmed (uA, code 16) | 10.17 | 8.928 | 11.97 | 12.21 | 8.749 | printed | schematic |
| trim_step (%) | 1.842 | 1.842 | 1.842 | 1.845 | 1.838 | at most 2 | schematic |
| lna_bias (%) | 1.303 | 1.053 | 1.999 | 1.345 | 1.353 | at most 3 | schematic |
| lna_off (uA) | 0.0039 | 0.0031 | 0.033 | 0.0052 | 0.0041 | at most 3 | schematic |
| lna_range (%) | 1.557 | | | | | at most 5 | schematic |
| dnl (LSB, worst of 20 samples) | 0.019 | 0.025 | 0.016 | 0.016 | 0.025 | at most 0.25 | schematic |
| loop_pm (deg) | 79.07 | 78.36 | 79.72 | 75.54 | 82.29 | at least 55 | schematic |
| startup (%, 1 us and 1 ms ramps) | 0.00005 | 0.0011 | 0.0000 | 0.0000 | 0.0019 | at most 1 | schematic |
| startup_final (%, project row) | 1.128 | 1.047 | 1.609 | 1.043 | 1.347 | at most 3 | schematic |
| pad (%) | 0.017 | 0.140 | 0.0089 | 0.046 | 0.0064 | at most 1.5 | schematic |
| supply (uA) | 112.2 | | | | | at most 220 | schematic |
| function_tt and function (%) | 1.498 | 1.083 | 2.114 | 1.343 | 1.671 | at most 3 | schematic |
| step_peak (project row, ratio) | 1.053 | 1.043 | 1.066 | 1.039 | 1.078 | at most 1.25 | schematic |
| finger_error (%, project row) | 0.018 | 0.113 | 0.139 | 0.0095 | 0.128 | at most 0.5 | schematic |
| ref_trimmed_mismatch (uA, project row, 20 samples) | 9.873 to 10.10 | | | | | 9.8 to 10.2 | schematic |
| pad_mismatch (%, project row, 20 samples) | 0.856 | | | | | at most 1.5 | schematic |
| gm_temp (%, stretch) | 4.112 | 5.062 | 1.967 | 3.298 | 1.957 | at most 10 | schematic |
| noise (nV/rtHz, stretch) | 7.492 | 6.304 | 9.579 | 10.94 | 5.955 | at most 5, missed | schematic |
| model (%) | | | | | | at most 1 | not built |
| trim_yield (%, stretch) | | | | | | printed | not built |

The replica's mismatch is printed beside the LNA rows as the sigma of the signed LNA current error over 20 samples at tt (stretch rows, schematic): 26.8% at WIDTH 0 and CUR 1, 12.8% at WIDTH 0 and CUR 7, 6.69% at WIDTH 15 and CUR 1, and 5.29% at WIDTH 15 and CUR 7. One replica finger carries the mismatch that the LNA unit averages over 50, and doc/design_notes.rst (section 6.3) weighs the levers. The noise stretch row misses at every corner. The single replica finger's flicker noise reaches VG through the local loop of Cc and the replica at WIDTH = 0, and the design notes give the analysis.

## 4 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, KLayout with its Python module, Magic, Netgen and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending). The commands are:

| Command | What it does |
|---|---|
| `make` | builds the layout, runs every bench once at the typical corner and prints the results table |
| `make layout` | draws espyn_ref into build/layout/espyn_ref.gds and renders doc/espyn_ref_layout.png |
| `make test` | runs pytest, builds the layout and runs `signoff run` on every configuration in signoff/, as CI does (.ci/run) |
| `make plots` | runs the benches behind the datasheet's plots and redraws doc/*.png (about 22 minutes on 2 cores) |
| `python3 -m espyn.trim LOG` | prints the production trim code from a tester log (CSV with code, pad_ua, temp_c, vdd_v) |

## 5 Files

| Path | Contents |
|---|---|
| ip/ | one leaf cell a file (espyn_ref, espyn_dist, espyn_replica, espyn_ota, espyn_mux) and espyn_top.spice |
| benches/ | ngspice decks, the LNA load (lna_core.spice), the metered top (espyn_bench.spice), and the trim, model and yield command benches with their decks |
| espyn/ | the Python model (model.py), the production trim (trim.py), the block mismatch runs (sigmas.py) and the ngspice runner (spice.py) |
| tools/ | plots.py, which makes the datasheet's plots from bench runs |
| layout/ | espyn_ref.py, the klayout.db script that draws the reference |
| signoff/ | espyn.toml (whole circuit), espyn_ref.toml (the drawn reference), their locked limits and the pending list |
| tests/ | pytest, with its cases and the planted faults |
| doc/ | datasheet, design review, design notes, the plots (generated by tools/plots.py) and the layout picture (generated by layout/espyn_ref.py) |

# Espyn

Espyn is a trimmed bias generator for the inductively degenerated cascode LNA of a 2.4 GHz low-IF receiver, on SKY130 1.8 V devices. It runs from 1.62 to 1.98 V over -40 to 85 C. A constant-gm beta multiplier makes a 10 uA reference, trimmed once at 27 C by a 5-bit mirror. A 3-bit PMOS distribution mirror scales it by the current code and feeds a 1:50 replica of the LNA, whose input bank switches with the LNA's own width code. An OTA loop moves the replica gate until the replica sinks the programmed current, and that gate voltage reaches the LNA as RF_BIAS. The LNA current therefore holds I_LNA = 50 x 0.6 x CUR x I_REF (0.3 mA per current code) while the width changes over 16 codes. Every WIDTH and CUR edge opens a settling window, in which a class-AB follower of VG drives RF_BIAS through the LNA's decoupling, and the LNA's new cascode lines turn on only after the window closes, so the LNA current neither overshoots nor drops out while RF_BIAS moves. A power-up hold keeps VG at VSS until the reference is live, and the replica's cascode gates hang from the LNA's own supply pin (VLNA). A test mux routes a copy of the reference current, or RF_BIAS through a buffer whose input is a gate, to a tester pad.

## 1 Block diagram

```
 TRIM[4:0]          CUR[2:0]                 WIDTH[3:0]                          VLNA
     |                  |                         |                                |
 +---v-----------+ IREF +v---------------+ IREP  +v-------------------+      +-----v------+
 | espyn_ref     |----->| espyn_dist     |------>| espyn_replica      |  VG  | espyn_ota  |
 | beta mult.    |10 uA | PMOS legs      |  (X)  | 16-unit 1:50 bank  |<-----| SF shift,  |--R_ISO--+--> RF_BIAS
 | start-up      |      | 3-bit + copy   |       | CAS drivers, latch |--X-->| 5T OTA, Cc |         |
 | 5-bit trim    |      | + bias legs    |       +--------+-----------+      +--^--+------+         |
 +---------------+      +---+--+---------+           WIN  |CAS[3:0] to LNA  HOLD |  |VG              |
                            |  | VBP        +--------------+----------+   +-----+--+----+ follower  |
                            |  +----------->| espyn_settle: edges,    |<--| espyn_hold  | (window)  |
                            |               | window, class-AB follower|-------------------------->+
                            | ICOPY 10 uA   +-------------------------+   +-------------+
                     +------v------------------------------------------------------------+
           TEST[1:0]>| espyn_mux: decode, copy gate, pad buffer reading RF_BIAS on a gate |---> PAD
                     +-------------------------------------------------------------------+
```

## 2 Ports

The top cell espyn_top (ip/espyn_top.spice) has the ports below. Codes are static CMOS levels on the IP's own supply.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the LNA |
| VLNA | supply | the LNA's own supply at its cascode gates, VDD - 100 mV to VDD + 50 mV, which feeds the replica's cascode gates, the CAS drivers and VXREF (a few uA) |
| TRIM4..TRIM0 | in | reference trim code, 0 to 31 |
| WIDTH3..WIDTH0 | in | LNA width, 1 + WIDTH units (1 to 16) |
| CUR2..CUR0 | in | LNA current, CUR x 0.3 mA; 0 turns the LNA off |
| TEST1..TEST0 | in | 00 and 11 pad isolated, 01 reference copy, 10 RF_BIAS through the pad buffer |
| RF_BIAS | out | LNA gate bias, through the LNA's bias resistor |
| CAS3..CAS0 | out | cascode gates of the LNA's switched units, VLNA on, VSS off |
| PAD | inout | tester pad |

## 3 Results

The table follows section 5 (Electrical characteristics) of the Espyn datasheet, with the same figures, and tools/tables.py writes both from the values of one CI run: `.ci/run` on a clean clone of commit 56798d2 (24 December 2026). Its `signoff run` gave SIGNOFF PASS on espyn_ref and SIGNOFF OPEN on espyn, whose one failing row, trim_yield_production, stands on the pending list. Against the run of fa7762e, the power-up hold now also re-arms on a supply dip, which adds the brownout rows and about 2.6 uA to the supply row, and trim_yield_production is new. The commits after it change only documents. The reference espyn_ref is drawn, and every bench simulates its extraction (capacitance only). The other six cells are schematic, with junction areas and estimated wire loads. In the source column, "extracted" means the drawn reference alone in signoff/espyn_ref.toml, "schematic" the whole circuit with the extracted reference, and "model" the Python model. Where a bench runs several cases or samples at a corner, the corner stands for its worst one, and the worst figure names its corner; a printed row with no limit gives the span of its values. Project rows are marked (P) and stretch rows, which gate nothing, (S). The datasheet's section 6 gives the dynamic rows at each corner.

<!-- results table -->
| Row | Limit | Worst | Typical (tt) | Best | Unit | Source |
|---|---|---|---|---|---|---|
| Reference after trim, 27 C, 1.62 and 1.98 V [ref_trimmed] | 9.8 to 10.2 | 9.906 (fast) | 10.04 | 10.04 | uA | extracted |
| Reference after trim, whole circuit [ref_trimmed] | 9.8 to 10.2 | 9.906 (fast) | 10.04 | 10.04 | uA | schematic |
| LNA current against programmed, all codes [lna_bias] | at most 3 | 1.999 (fast) | 1.303 | 1.053 | % | schematic |
| Distribution DNL, 20 mismatch samples [dnl] | at most 0.25 | 0.02487 (slow) | 0.01931 | 0.0163 | LSB | schematic |
| Loop phase margin, all codes and TEST modes, window shut and open [loop_pm] | at least 55 | 69.99 (slow_hot) | 74.21 | 78.1 | deg | schematic |
| LNA current 50 us after the ramp, 1 us and 1 ms [startup] | at most 1 | 0.001039 (fast_cold) | 0.0008795 | 0.0002392 | % | schematic |
| Pad current against the reference [pad] | at most 1.5 | 0.1398 (slow) | 0.01695 | 0.006361 | % | schematic |
| Supply current without the LNA, maximum codes, largest over the TEST codes [supply] | at most 220 | 142.3 | 142.3 | - | uA | schematic |
| Largest trim step, 27 C [trim_step] | at most 2 | 1.845 (slow_hot) | 1.842 | 1.838 | % | schematic |
| LNA current at CUR 0 [lna_off] | at most 3 | 0.03302 (fast) | 0.003859 | 0.003055 | uA | schematic |
| LNA current after trim against 0.3 mA per code [lna_range] | at most 5 | 1.557 | 1.557 | - | % | schematic |
| Whole circuit in a transient, tt [function_tt] | at most 3 | 1.411 | 1.411 | - | % | schematic |
| Whole circuit in a transient [function] | at most 3 | 2.08 (fast) | 1.411 | 1.055 | % | schematic |
| Model against transistors, LNA current [model] | at most 1 | 0.06581 (fast_cold) | 0.0452 | 0.0419 | % | model |
| LNA unit gm, -40 to 85 C against 27 C [gm_temp] (S) | at most 10 | 5.062 (slow) | 4.112 | 1.958 | % | schematic |
| RF_BIAS noise at the LNA gate, 1 to 5 MHz [noise] (S) | at most 5 | 10.41 (slow_hot) | 7.429 | 5.903 | nV/rtHz | schematic |
| Reference before trim, code 16, 27 C [ref_untrimmed] (S) | printed | 8.749 to 12.21 | 10.17 | - | uA | schematic |
| Trim yield, 2000 model dies [trim_yield] (S) | printed | 90.2 to 99.95 | 99.95 | - | % | model |
| Replica finger against LNA unit over 50 [finger_error] (P) | at most 0.5 | 0.1394 (fast) | 0.01753 | 0.009547 | % | schematic |
| LNA current at the end of start-up [startup_final] (P) | at most 3 | 1.621 (fast) | 1.137 | 1.052 | % | schematic |
| Peak LNA current in a code hold, ratio to the larger programmed value [step_peak] (P) | at most 1.25 | 1.193 (fast_cold) | 1.08 | 1.08 | - | schematic |
| LNA current sigma at WIDTH 0, CUR 1, 20 samples [mismatch_w0_c1] (S) | printed | 30.84 | 30.84 | - | % | schematic |
| LNA current sigma at WIDTH 0, CUR 7, 20 samples [mismatch_w0_c7] (S) | printed | 14.38 | 14.38 | - | % | schematic |
| LNA current sigma at WIDTH 15, CUR 1, 20 samples [mismatch_w15_c1] (S) | printed | 6.836 | 6.836 | - | % | schematic |
| LNA current sigma at WIDTH 15, CUR 7, 20 samples [mismatch_w15_c7] (S) | printed | 5.389 | 5.389 | - | % | schematic |
| Reference after trim, 20 mismatch samples [ref_trimmed_mismatch] (P) | 9.8 to 10.2 | 9.873 | 9.873 | - | uA | schematic |
| Pad current, 20 mismatch samples [pad_mismatch] (P) | at most 1.5 | 0.8556 | 0.8556 | - | % | schematic |
| Peak LNA current from the ramp start to 50 us after, pad at 0.9 V, ratio [ramp_peak] (P) | at most 1.25 | 1.122 (fast_cold) | 1.027 | 1.013 | - | schematic |
| LNA current with VLNA from VDD - 100 mV to VDD + 50 mV [supply_split] (P) | at most 0.5 | 0.09268 (slow_hot) | 0.07769 | 0.07035 | % | schematic |
| Supply ripple over RF_BIAS ripple at 10 Hz [rf_bias_rejection_dc] (S) | printed | 22.8 to 25.89 | 24.61 | - | dB | schematic |
| Supply ripple over RF_BIAS ripple at 1 MHz [rf_bias_rejection_1mhz] (S) | printed | 43.93 to 46.37 | 45.38 | - | dB | schematic |
| LNA current ripple per volt of supply at 10 Hz [lna_ripple_dc] (S) | printed | 0.3482 to 1.06 | 0.5373 | - | %/V | schematic |
| LNA current ripple per volt of supply at 1 MHz [lna_ripple_1mhz] (S) | printed | 62.87 to 86.4 | 74.29 | - | %/V | schematic |
| LNA current shift in and after TEST = 10, pad held or floating [test_shift] (P) | at most 3 | 1.815 (slow) | 0.8702 | 0.8634 | % | schematic |
| Pad against RF_BIAS in TEST = 10, 10 Mohm and 100 pF [rf_bias_read_mv] (P) | at most 5 | 1.425 (slow) | 1.067 | 0.8326 | mV | schematic |
| Time from a code edge until the LNA current stays within 3% [settle_us] (P) | at most 5 | 3.31 (fast) | 1.69 | 1.42 | us | schematic |
| Lowest LNA current in a code hold, ratio to the smaller programmed value [step_dip] (S) | printed | 0.06219 to 0.06376 | 0.06328 | - | - | schematic |
| step_dip at the edges that raise the width code [step_dip_width_up] (S) | printed | 0.06219 to 0.06376 | 0.06328 | - | - | schematic |
| step_dip at the edges that lower the width code [step_dip_width_down] (S) | printed | 0.08532 to 0.1175 | 0.1113 | - | - | schematic |
| Settling after a 1 us VLNA step from VDD - 100 mV to VDD + 50 mV [vlna_step_settle] (S) | printed | 2.99 to 5.28 | 4.1 | - | us | schematic |
| Settling of the window bench's steps, 20 mismatch samples [settle_mismatch_us] (S) | at most 5 | 6.11 | 6.11 | - | us | schematic |
| Follower loop phase margin, window open, WIDTH 0 and 15, CUR 1 and 7 [follower_pm] (P) | at least 55 | 82.58 (fast) | 85.11 | 88.33 | deg | schematic |
| Pad buffer loop phase margin, TEST = 10, pad at 10 Mohm and 100 pF and bare [buffer_pm] (P) | at least 55 | 82.46 (slow_hot) | 83.56 | 84.5 | deg | schematic |
| Peak LNA current around supply dips to 1.4, 1.3, 1.2 and 0.9 V, ratio [brownout_peak] (P) | at most 1.25 | 1.151 (fast) | 1.106 | 1.071 | - | schematic |
| Settling after the return of a supply dip [brownout_settle_us] (P) | at most 5 | 3.92 (slow) | 2.55 | 2.09 | us | schematic |
| Trim yield for production, 2000 model dies a corner [trim_yield_production] (P) | at least 99.7 | 90.2 (fast_cold) | 99.95 | 99.95 | % | model |
<!-- end of results table -->

The replica's mismatch spreads the LNA current far more than the 3% that the specification holds at the corners without mismatch (sigma 5.2 to 31.3% at tt), because one replica finger carries the mismatch that the LNA unit averages over 50 (design notes, section 6.3). The noise stretch row misses at every corner (5.91 to 10.47 nV/rtHz), from the single replica finger's flicker noise at WIDTH 0. The trim yield (90.2 to 99.95%) is limited by the core current's mismatch at the corners where the resistor is far from typical (design notes, section 7.3). A width step up at a fixed current code sets the lower bias before the new LNA units join, so for up to about 2 us the old units alone carry it: WIDTH 0 to 15 at CUR 7 dips to 0.063 of the programmed value at tt (step_dip_width_up), while the edges that lower the width code dip to 0.085 to 0.118 (step_dip_width_down; WIDTH 15 to 0 at CUR 7 to 0.19 at tt). With the settling window held open the loop margin falls to 70.0 degrees at slow_hot, against 75.3 with it shut; the follower's own loop keeps 82.6 degrees or more and the pad buffer's 82.5 or more at every corner. The follower leaves RF_BIAS 3.3 mV from VG at one sigma when the window shuts, so in the window bench 5 of 20 mismatch samples at tt settle in more than 5 us (1.38 to 6.23 us, settle_mismatch_us, a stretch row until the follower meets it; design notes, section 10.2). A fast dip of VDD more than about 100 mV below its recent peak re-arms the power-up hold, so dips of both supplies to 1.4 V and below peak at 1.07 to 1.15 times the programmed current and settle within 3.9 us of the return (design notes, section 10.5).

## 4 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, KLayout with its Python module, Magic, Netgen and the SKY130 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending).

Before the first run:

- `python3 -m pip install -r requirements.txt` installs the Python packages that the model, the trim tool and the tests import.
- PDK_ROOT must hold sky130A (`$PDK_ROOT/sky130A/libs.tech`), and PYTHON_EXE must name a Python that has the klayout module, because `make layout` draws the reference with it. Magic and Netgen are needed by every target that builds the layout, plain `make` included.

`make` prints one line a bench and then the table of every row at tt, also kept in build/tt_table.md, with each bench's log in build/tt_BENCH.log. It runs every bench at tt only, mismatch samples included, so it is neither the other corners, nor the drawn reference's configuration (signoff/espyn_ref.toml), nor the planted faults, and it is not a sign-off; it took about 25 minutes on 8 cores. One bench at one corner runs with `signoff sim signoff/espyn.toml BENCH --corner tt -j 1` (`--samples 0` leaves out the mismatch rows). The whole sign-off is `make test`, about 30 minutes on 8 cores.

The tester log of the production trim is a CSV file with one reading a row and the columns code (0 to 31), pad_ua (the pad current in uA), temp_c and vdd_v. Columns and rows may come in any order. The readings are taken within 27 +/- 2 C and 1.80 +/- 0.010 V at the codes that `--next` asks for, and the log must hold those and no others (datasheet, section 8).

The commands are:

| Command | What it does |
|---|---|
| `make` | builds the layout, runs every bench once at the typical corner and prints the results table |
| `make layout` | draws espyn_ref into build/layout/espyn_ref.gds and renders doc/espyn_ref_layout.png |
| `make test` | runs pytest, builds the layout and runs `signoff run` on every configuration in signoff/, as CI does (.ci/run) |
| `make plots` | runs the benches behind the datasheet's plots and redraws doc/*.png (25 minutes for 322e0ab and 49fbe16 on a machine of 8 cores, two of them for the plots) |
| `python3 -m espyn.trim LOG` | prints the production trim code from a tester log (CSV with code, pad_ua in uA, temp_c, vdd_v), refusing a log that lacks a reading the procedure needs or holds one it never asks for; `--next LOG` prints the code to read next |

## 5 Files

| Path | Contents |
|---|---|
| ip/ | one leaf cell a file (espyn_ref, espyn_dist, espyn_replica, espyn_ota, espyn_settle, espyn_hold, espyn_mux) and espyn_top.spice |
| benches/ | ngspice decks, the LNA load (lna_core.spice), the metered top (espyn_bench.spice), the stub circuit that lets a DC sweep continue from point to point (continuation.spice, design notes section 9), and the trim, model and yield command benches with their decks |
| espyn/ | the Python model (model.py), the production trim (trim.py), the block mismatch runs (sigmas.py) and the ngspice runner (spice.py) |
| tools/ | plots.py, which makes the datasheet's plots from bench runs |
| layout/ | espyn_ref.py, the klayout.db script that draws the reference |
| signoff/ | espyn.toml (whole circuit), espyn_ref.toml (the drawn reference), their locked limits and the pending list |
| tests/ | pytest, with its cases and the planted faults |
| doc/ | datasheet, design review, design notes, the plots (generated by tools/plots.py) and the layout picture (generated by layout/espyn_ref.py) |

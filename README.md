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

The table below is not yet from the current circuit. It gives the figures of the circuit before the settling window, the pad buffer, the power-up hold and the VLNA pin, and no full signoff run of the current circuit has finished (design notes, section 8.7). The project rows added with those parts (settle_us, step_dip, ramp_peak, supply_split, test_shift, rf_bias_read_mv and the supply-ripple rows) have per-corner figures in the design notes, section 8. The table follows section 5 (Electrical characteristics) of the Espyn datasheet, with the same figures. They come from `signoff run --release` on both configurations, run on a clean clone of commit 86bb186 (23 December 2026), which gave SIGNOFF PASS on both. The commits after it change documents, the layout picture's caption and the shared Python helpers of the command benches, and the trim, model and yield benches printed the same figures at tt after that change. The reference espyn_ref is drawn, and every bench simulates its extraction (capacitance only). The other four cells are schematic, with junction areas and estimated wire loads. In the source column, "extracted" means the drawn reference alone in signoff/espyn_ref.toml, "schematic" the whole circuit with the extracted reference, and "model" the Python model. The worst figure names its corner, and where a bench runs several cases at a corner (supply ends, ramps, codes) the worst case is taken. Project rows are marked (P) and stretch rows, which gate nothing, (S).

<!-- results table -->
| Row | Limit | Worst | Typical (tt) | Best | Unit | Source |
|---|---|---|---|---|---|---|
| Reference after trim, 27 C, 1.62 and 1.98 V [ref_trimmed] | 9.8 to 10.2 | 9.906 (fast) | 10.02 to 10.04 | 9.985 | uA | extracted |
| Reference after trim, whole circuit [ref_trimmed] | 9.8 to 10.2 | 9.906 (fast) | 10.02 to 10.04 | 9.985 | uA | schematic |
| Reference before trim, code 16, 27 C [ref_untrimmed] (S) | printed | 8.749 to 12.21 | 10.17 | - | uA | schematic |
| Reference after trim, 20 mismatch samples [ref_trimmed_mismatch] (P) | 9.8 to 10.2 | 9.873 (tt) | 9.873 to 10.10 | 9.998 | uA | schematic |
| Trim yield, 2000 model dies [trim_yield] (S) | printed | 90.05 (fast_cold) | 99.95 | 99.95 | % | model |
| Largest trim step, 27 C [trim_step] | at most 2 | 1.845 (slow_hot) | 1.842 | 1.838 | % | schematic |
| LNA current against programmed, all codes [lna_bias] | at most 3 | 1.999 (fast) | 1.303 | 1.053 | % | schematic |
| LNA current sigma at WIDTH 0, CUR 1, 20 samples [mismatch_w0_c1] (S) | printed | 26.75 | 26.75 | - | % | schematic |
| LNA current sigma at WIDTH 0, CUR 7, 20 samples [mismatch_w0_c7] (S) | printed | 12.81 | 12.81 | - | % | schematic |
| LNA current sigma at WIDTH 15, CUR 1, 20 samples [mismatch_w15_c1] (S) | printed | 6.688 | 6.688 | - | % | schematic |
| LNA current sigma at WIDTH 15, CUR 7, 20 samples [mismatch_w15_c7] (S) | printed | 5.288 | 5.288 | - | % | schematic |
| Replica finger against LNA unit over 50 [finger_error] (P) | at most 0.5 | 0.139 (fast) | 0.0175 | 0.0095 | % | schematic |
| LNA current at CUR 0 [lna_off] | at most 3 | 0.033 (fast) | 0.0039 | 0.0031 | uA | schematic |
| LNA current after trim against 0.3 mA per code [lna_range] | at most 5 | 1.557 | 1.557 | - | % | schematic |
| Distribution DNL, 20 mismatch samples [dnl] | at most 0.25 | 0.0249 (slow) | 0.0193 | 0.0163 | LSB | schematic |
| Loop phase margin, all codes and TEST modes [loop_pm] | at least 55 | 75.54 (slow_hot) | 79.07 | 82.29 | deg | schematic |
| LNA current 50 us after the ramp, 1 us and 1 ms [startup] | at most 1 | 0.0019 (fast_cold) | 0 | 0 | % | schematic |
| LNA current at the end of start-up [startup_final] (P) | at most 3 | 1.609 (fast) | 1.128 | 1.043 | % | schematic |
| Pad current against the reference [pad] | at most 1.5 | 0.14 (slow) | 0.017 | 0.0064 | % | schematic |
| Pad current, 20 mismatch samples [pad_mismatch] (P) | at most 1.5 | 0.855 | 0.855 | - | % | schematic |
| Supply current without the LNA, maximum codes [supply] | at most 220 | 112.2 | 112.2 | - | uA | schematic |
| Whole circuit in a transient, tt [function_tt] | at most 3 | 1.498 | 1.498 | - | % | schematic |
| Whole circuit in a transient [function] | at most 3 | 2.114 (fast) | 1.498 | 1.083 | % | schematic |
| Peak LNA current after a code step, ratio [step_peak] (P) | at most 1.25 | 1.078 (fast_cold) | 1.053 | 1.039 | - | schematic |
| Model against transistors, LNA current [model] | at most 1 | 0.0656 (fast_cold) | 0.0452 | 0.0419 | % | model |
| LNA unit gm, -40 to 85 C against 27 C [gm_temp] (S) | at most 10 | 5.062 (slow) | 4.112 | 1.957 | % | schematic |
| RF_BIAS noise at the LNA gate, 1 to 5 MHz [noise] (S) | at most 5 | 10.94 (slow_hot) | 7.492 | 5.955 | nV/rtHz | schematic |
<!-- end of results table -->

The replica's mismatch spreads the LNA current far more than the 3% that the specification holds at the corners without mismatch, because one replica finger carries the mismatch that the LNA unit averages over 50 (design notes, section 6.3). The noise stretch row misses at every corner, from the single replica finger's flicker noise at WIDTH 0. The trim yield is limited by the core current's mismatch at the corners where the resistor is far from typical (design notes, section 7.3).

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
| ip/ | one leaf cell a file (espyn_ref, espyn_dist, espyn_replica, espyn_ota, espyn_settle, espyn_hold, espyn_mux) and espyn_top.spice |
| benches/ | ngspice decks, the LNA load (lna_core.spice), the metered top (espyn_bench.spice), and the trim, model and yield command benches with their decks |
| espyn/ | the Python model (model.py), the production trim (trim.py), the block mismatch runs (sigmas.py) and the ngspice runner (spice.py) |
| tools/ | plots.py, which makes the datasheet's plots from bench runs |
| layout/ | espyn_ref.py, the klayout.db script that draws the reference |
| signoff/ | espyn.toml (whole circuit), espyn_ref.toml (the drawn reference), their locked limits and the pending list |
| tests/ | pytest, with its cases and the planted faults |
| doc/ | datasheet, design review, design notes, the plots (generated by tools/plots.py) and the layout picture (generated by layout/espyn_ref.py) |

==================================
Espyn design notes
==================================

1 Design failures
=================

Each failure met while bringing up the first cut is kept below with its
cause and fix. Figures come from ngspice runs on the schematic with the
kit's models, as named in each entry.

1.1 Reference
-------------

The reference was brought up alone with the distribution as its load,
then through the trim bench in the whole circuit.

Start-up never released
   The first pull-up (one PMOS, W = 0.42, L = 20) sourced 0.54 uA, more
   than the sense device could sink (about 0.25 uA). The kick stayed on
   and held the PMOS mirror gate and cascode bias low, so the start-up
   set the current (16 to 18 uA) and the IREF node sat at 0.13 V. The
   pull-up is now a stack of 16 in series (under 59 nA) with a sense
   device twice as wide.

Slow start from the long pull-up stack
   The stack takes tens of microseconds to charge its own gates, so at
   the slow corner with a 1 us ramp the core was still off 5 us after
   the ramp. A 128 fF MIM capacitor from VDD to the start node now kicks
   the core during the ramp.

PMOS threshold near 1 V
   A W = 2, L = 2 PMOS needs 1.23 V of source-gate voltage at 2 uA at
   tt and 1.32 V at slow, which left the first sizes no headroom. The
   mirror is now W = 16, L = 1 at 4 uA, the cascode biases set the unit
   drains near 0.2 V, and the one-unit diode side has no cascode.

Trim step at code 0
   The step at code 0 is 1/N0, so N0 = 47 gives 2.13% against the 2%
   limit of the largest step. The law is now I_REF = I_C (54 + TRIM) / 28
   with I_C about 4 uA a side, reset code 16, an ideal step of 1/54 =
   1.85%, and the core inside its 15 uA supply budget. This moves the
   plan's N0 and D (near 47 and 62).

1.2 Distribution mirror
-----------------------

The distribution was brought up on its own bench (ideal 8, 10 and 13 uA
sink into the diode, X held at VDD - 0.3 V, copy into 0.9 V) before the
whole circuit ran.

No headroom for the reference
   The first cell (unit W = 2, L = 2) needed 1.23 V of source-gate
   voltage at tt and 1.32 V at slow, because pfet_01v8 has a threshold
   of 1.0 to 1.12 V. The IREF node fell to 0.05 V at the slow corner
   with 10 uA and below 0 V with 13 uA, even with an ideal sink. The
   unit was widened to W = 32 (moderate inversion) and the cascode
   offset resistor cut from 20 to 11 kohm. The IREF node then sat at
   0.28 V or more at slow with 13 uA. The larger unit of the copy leg
   entry below lowers it by about 8 mV.

Legs out of saturation
   The first cascode had 0.06 V of VDS against a 0.22 V saturation
   voltage, and the ratio error at 10 uA was 3.0% at tt and 3.8% at
   fast (6.5% at fast with 13 uA). The new cell (unit W = 32, L = 2,
   cascode W = 16, L = 0.5) brings the worst ratio error to 0.15%
   at every corner.

Series switch drop
   A PMOS switch in series with each bit leg dropped 47 mV at slow with
   24 uA, out of 0.3 V of headroom. The legs are now turned off by
   pulling their cascode gates to VDD, so nothing sits in series.

Cascode gate switch leakage
   With L = 0.15 the pull-up of each gate switch leaked about 2.7 nA
   into the IREF node at fast, 0.027% per bit. L = 0.5 brings it under
   0.001% per bit.

Copy leg mismatch
   The production trim reads the pad copy, so the copy's error against
   IREF passes straight into the trimmed reference, on top of up to
   half a trim step (0.92%). A 40-seed run with a unit of W = 16,
   L = 1 gave a copy sigma of 1.7%. The W = 32, L = 2 unit still gave
   0.79% at tt, 0.98% at slow and 0.69% at fast over 20 seeds, so a die
   about 1.4 sigma out left the 2% of the trimmed reference, and no
   row held it because the pad row had no mismatch samples. The
   project rows ref_trimmed_mismatch and pad_mismatch now run 20
   fixed-seed samples at tt, and every sample must meet the limit. The
   unit is now W = 64, L = 4 in every leg and in the OTA's bias cells,
   which halves the sigma. Over the pad bench's 20 samples at tt the
   copy error at the reset code has a sigma of 0.35% and a mean of
   +0.02%, and the worst die is 0.77% off at its worst code
   (``signoff sim signoff/espyn.toml pad --corner tt --samples 20``,
   schematic).

The options in the table below were compared on the distribution cell
alone, with an ideal 10 uA sink into IREF, X at VDD - 0.3 V and the
copy into 1.0 V, over 40 seeds at tt on the schematic. The gate area
counts the 35 mirror units of the distribution and of the OTA's bias
cells. No option changes the supply current, because the copy stays at
IREF and every leg keeps its current.

.. list-table::
   :header-rows: 1

   * - Mirror unit
     - Gate area of the units (um^2)
     - Copy sigma (%)
     - Headroom and other cost
   * - W = 32, L = 2, 2 uA a cell (first cut)
     - 2240
     - 0.67
     - none
   * - W = 48, L = 3, 2 uA a cell
     - 5040
     - 0.45
     - source-gate voltage 6 mV higher
   * - W = 64, L = 4, 2 uA a cell (chosen)
     - 8960
     - 0.33
     - source-gate voltage 8 mV higher
   * - W = 32, L = 2, 0.5 uA a cell, 20 cells in diode and copy, legs of
       12, 24 and 48 cells
     - 8960
     - 0.37
     - source-gate voltage 80 mV lower, 140 units instead of 35
   * - W = 64, L = 4 in diode and copy only, legs left at W = 32, L = 2
     - 4160
     - 0.33, as the chosen unit
     - leg ratio 4.81 against 4.20 at tt, and 4.75 at ss to 4.87 at ff

The larger unit was chosen. Every ratio stays a count of identical
instances, no instance is added, and the cost is 8 mV of source-gate
voltage, which leaves the IREF node at 0.295 V at ss, 1.62 V, -40 C
with 13 uA on the same bench (0.303 V before). The lower current
density gives the same sigma for the same area with 80 mV more room,
but at four times the instances, and stays in reserve should the
reference need more headroom. A large unit in the diode and copy alone
breaks the rule that ratioed devices repeat one unit, and the leg
ratio then misses by 15% and moves with the corner.

The rows below were run with the new unit, one bench at one corner
(``signoff sim signoff/espyn.toml BENCH --corner CORNER``), on the
schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Figure
   * - pad_mismatch (%)
     - tt
     - 20
     - 0.766 worst
   * - ref_trimmed_mismatch (uA, 1.62 and 1.98 V)
     - tt
     - 20
     - 9.880 to 10.098 (40 values, worst 1.20% low)
   * - pad (%)
     - tt, slow, fast, slow_hot, fast_cold
     - nominal
     - 0.017, 0.139, 0.009, 0.046, 0.006
   * - dnl (LSB)
     - tt, slow, fast, slow_hot, fast_cold
     - 20
     - 0.020, 0.025, 0.017, 0.017, 0.025 worst
   * - lna_bias (%)
     - tt, slow, fast, slow_hot, fast_cold
     - nominal
     - 1.307, 1.057, 2.005, 1.347, 1.361
   * - supply (uA)
     - tt
     - nominal
     - 112.5
   * - startup and startup_final (%, 1 us and 1 ms ramps)
     - slow
     - nominal
     - 0.0009 and 1.050
   * - loop_pm (deg)
     - tt
     - nominal
     - 79.10
   * - function_tt (%)
     - tt
     - nominal
     - 1.501

The lna rows at slow and slow_hot are the headroom check, because the
lna bench fails any point where X leaves VXREF by more than 50 mV.

1.3 Test mux
------------

Isolated pad leakage
   With L = 0.15 the copy gate leaked 23 nA into an isolated pad at
   fast, and the decode gates drew up to 0.25 uA. The gates are now
   L = 0.3 and the decode logic L = 0.5. TEST = 00 and 11 leave at most
   2 pA on the pad at fast.

Copy gate near mid-rail
   At the slow corner both devices of the copy gate are nearly off
   with the pad at 0.9 V, so ICOPY sits about 0.3 V above the pad
   (1.22 V at 13 uA). The copy leg holds its error within 0.12% up to
   1.35 V, so the gate was kept at its size.

1.4 Replica loop
----------------

The replica and OTA were brought up with an ideal 10 uA reference and
their own PMOS diode, then in the whole circuit with lna_core.

OTA bias cells out of step
   The OTA's bias cells (W = 1.2, L = 2) did not match the distribution
   cell, which changed twice during bring-up, and at one point VXREF sat
   only 30 mV below VDD. The OTA's cells are now exact copies of the
   distribution cell (now unit W = 64, L = 4, cascode W = 16, L = 0.5,
   see the copy leg entry of section 1.2).

Tail switch headroom
   A series PMOS switch in the OTA tail took 25 mV at the slow corner.
   Power-down now lifts the tail cells' cascode gates to VDD, as the
   distribution does.

OTA output swing at ss, 1.62 V, 85 C
   Hot, the PMOS pair's source-gate drop falls by 0.25 V and X falls by
   0.11 V while the long followers' shift rises a little, so the tail
   fell to 1.04 V, VG stopped at 1.0 V, and X left regulation by 52 mV
   at WIDTH = 0, CUR = 7. The followers were widened from W = 0.5 to
   W = 2 (L = 2, moderate inversion), which lifts the tail to 1.21 V at
   that crossing.

Replica drain against the LNA drain
   X sits at VDD - 0.3 V while the LNA drain is near VDD, and the
   L = 0.15 cascode passes about 15 mV of that to the input device. The
   LNA therefore runs 0.8 to 1.6% above the replica, over the 0.5%
   sub-budget of this term. X cannot rise, because the PMOS legs need
   the headroom, so no fix was taken in this cut. The lna row still
   holds with 1.0 to 2.0% error at the three corners.

VG range
   The plan expected VG down to 0.25 V at the fast corner. It reaches
   about 0.50 V there and about 1.0 V at the slow corner, cold or hot,
   so the OTA's output range has margin at both ends.

1.5 Noise
---------

The RF_BIAS noise at the LNA gate (stretch row, 5 nV/rtHz from 1 to
5 MHz) misses at 9.40 nV/rtHz at tt, 6.98 at slow and 12.07 at fast,
worst at WIDTH = 0 (noise bench on the schematic). The single replica
finger's flicker noise reaches VG through a local loop of Cc and the
replica whose gain is about 13 at 1 MHz, independent of the OTA, and
R_ISO with C_D only attenuates it by f / 80 kHz. The reference adds
4.6 nV/rtHz and R_ISO 3.0 nV/rtHz. Doubling or tripling Cc and cutting
the tail to one cell left the figure at 7.3 to 7.5 nV/rtHz with an ideal
reference at tt. With 16 units the figure is 2.9 to 3.2 nV/rtHz. The row
is a stretch row, so it is printed and gates nothing. R_B's own noise
(8.7 to 9.9 nV/rtHz) is printed beside it and not counted.

1.6 Benches
-----------

Settling read as zero on a dead reference
   The start-up bench compared the LNA current 50 us after the ramp
   with its own final value, so a reference that never starts reads
   near 0% and passes. With the start-up kick cut at the slow corner,
   the 1 us ramp left the LNA at 3 nA and the 1 ms ramp read 0.33%
   settling against a final current 322% off its programmed value. The
   bench now also compares the final current with the value programmed
   from the operating-point IREF (project row startup_final, 3%), and
   the cut kick is kept as a planted fault.

Coil ringing in the LNA supply current
   In the transient the LNA supply current carries about 1% of
   numerical ringing from the lumped coils while VG is steady, and the
   function bench sampled it at one instant (2.26% at tt against 1.28%
   in the operating points). The function and start-up benches now
   average the current over the last 2 us of each hold and over the
   microsecond before the 50 us point.

Operating points taken on trust
   The dnl and pad benches printed their figure from every operating
   point, including one that had fallen back to a transient one. Such
   a point still makes a new plot, so neither the new-plot test of the
   lna and loop benches nor the lna bench's 50 mV window on X sees it.
   The fallback was forced by adding ``.options noopiter gminsteps=0
   srcsteps=0`` to a copy of each deck. The pad and leg currents then
   came out within 0.005% of the converged ones, while X stood up to
   8 mV off VXREF and RF_BIAS 18 to 22 mV behind VG. Both benches now
   make the lna bench's tests and also require RF_BIAS within 10 uV of
   VG, where a converged point gives under 1e-11 V. Any failed point
   leaves the figure unprinted and ends the run with an error. The
   forced case was run once through ``signoff sim`` at tt for each
   bench, and both rows then read as not measured. The lna and
   mismatch benches now make the same RF_BIAS test. The loop bench
   cannot, because each AC analysis makes its own operating point, but
   a fallback there lands within 0.005% of the converged currents, so
   the margin is read at the same point.

Solver options that failed cold
   Direct Newton and dynamic gmin stepping fail on the whole circuit,
   so each operating point takes about 1.2 s and the loop bench about
   430 s a corner. ``.options rshunt=1e12 gminsteps=20`` cut that by
   about 40% at tt with the same figures (lna_bias 1.2802% against
   1.2825%, phase margin 79.07 degrees), but at slow and fast_cold the
   fixed gmin steps and the source stepping behind them failed, the
   operating points fell back to transient ones, and the RF_BIAS test
   above stopped the lna, loop, dnl and pad runs there (a full
   ``signoff run signoff/espyn.toml`` on a clean clone). The benches
   are back on their first solver settings (noopiter in the lna, loop
   and mismatch benches, the defaults elsewhere), which converged at
   every corner. A run with noopiter at slow over nine lna points
   showed no fallback.

2 Reference spread and trim
===========================

The untrimmed reference sets whether the trim covers the spread. The
figures below are IREF at the reset code (16) at 27 C and 1.80 V, from
the trim bench on the schematic (``signoff sim signoff/espyn.toml trim``
at each corner, and benches/trim.py run directly with its own headers
for the two crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed (uA)
     - Code picked
     - Trimmed at 1.62 / 1.98 V (uA)
   * - tt
     - 10.19
     - 15
     - 10.037 / 10.058
   * - slow (ss, res high)
     - 8.96
     - 24
     - 9.956 / 9.977
   * - fast (ff, res low)
     - 12.00
     - 4
     - 9.934 / 9.954
   * - ss, res low
     - 12.25
     - 3
     - 9.963 / 9.982
   * - ff, res high
     - 8.78
     - 26
     - 9.997 / 10.022

Code 31 reaches 10.63 uA at ff with res high and code 0 falls to
9.45 uA at ss with res low, so the range covers every corner with about
5% to spare. The largest step is 1.847% (ss, res low). After the trim
at 1.80 V the reference moves by at most 0.25% between 1.62 and
1.98 V. At the corners' own temperatures the untrimmed reference is
7.41 uA at slow (-40 C) and 13.74 uA at fast (85 C), rising with
temperature as a constant-gm reference must.

The beta multiplier's own loop gain at its operating point is 0.456 to
0.474 at every corner and crossing, below one. Started from a 1 us
ramp, the core reaches 90% of its current within 1.1 us; from a 1 ms
ramp it is up during the ramp. Once up, the start-up device carries
5 pA or less.

2.1 Production trim
-------------------

The production trim reads the pad copy of IREF at 27 C and 1.80 V and
sets the code from the trim law I_REF = I_C (54 + TRIM) / 28. The first
reading is taken at the reset code (16), where the law gives
I_C = 0.4 x IREF. The law then gives the code nearest 10 uA, and the
pad is read again at that code. If this reading lies within half a
step (I_C / 28) of 10 uA the code stands. Otherwise the neighbour
toward 10 uA is read, and the nearer of the two readings wins, with
ties going to the lower code. A die therefore takes two or three
readings. It is rejected when the law asks for a code more than half a
step outside 0 to 31, or when a reading at the picked code or its
neighbour lies more than three steps from 10 uA, because the pad then
does not follow the law.

The procedure is espyn/trim.py, and ``python3 -m espyn.trim LOG``
prints the code of one die. The tester log is a CSV file with one
reading a row, and its header names the columns below in any order.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Accepted values
   * - code
     - none
     - integer, 0 to 31, once each
   * - pad_ua
     - uA
     - positive and finite
   * - temp_c
     - C
     - 27 +-2
   * - vdd_v
     - V
     - 1.80 +-0.010

A log that is empty, lacks a column or breaks any of these rules is
refused with the fault named, and no code is given.

The trim bench feeds the procedure from simulation, one deck a reading
with the header moved to 27 C and 1.80 V. It writes the readings with
the simulated temperature and supply to tester_log.csv in its run
folder and picks the code from that log. The table below gives the
readings on the extracted reference (``signoff sim signoff/espyn.toml
trim`` with ``-j 1 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Readings, code: pad (uA)
     - Code
     - Trimmed at 1.62 / 1.98 V (uA)
   * - tt
     - 16: 10.170, 15: 10.026
     - 15
     - 10.015 / 10.037
   * - fast
     - 16: 11.953, 5: 10.087, 4: 9.917
     - 4
     - 9.906 / 9.927

At fast the law asks for code 5, which reads 0.087 uA high, just over
half a step (0.085 uA). Code 4 reads 0.083 uA low and wins. Both codes
and all four figures equal those of the 32-code search that the bench
ran before. The bench trims once at each of its three supply points,
and each trim now takes 3 to 5 s in place of about 30 s. The bench
went from 246 to 158 s at tt and from 217 to 158 s at fast.

3 Loop gain and margin
======================

The loop bench opens the loop between X and SENSE with a Tian probe and
prints the phase margin over all 16 width codes and current codes 1 to
7, and the low-frequency loop gain beside it. On the schematic
(``signoff sim signoff/espyn.toml loop`` at each corner) the worst
margin is 79.1 degrees at tt, 78.0 at slow and 79.7 at fast, and 78.7
to 81.3 degrees with TEST = 10 and 100 pF with 10 Mohm on the pad. The
worst loop gain at 1 kHz is 69.8 to 70.3 dB.

The hand estimate of the loop gain is the product of the follower
(about 0.85), the OTA's first stage (Gm1 near 50 uS into roughly 1 Mohm,
about 34 dB) and the replica (gm of 90 uS to 1 mS into the cascoded X
node of several Mohm, 40 to 60 dB), which gives 70 to 90 dB at DC. The
lowest measured figure sits at the bottom of that range, as expected
for the smallest replica gm (one unit at 0.3 mA).

At fs, 1.62 V, 85 C the loop gain at 1 kHz fell to 47.8 dB on the
first circuit (56.1 dB on the current one, section 4), below the 60 dB
first set for the 0.1% loop error budget. That 60 dB assumed that
the loop leaves an error of 1/T on the current, which it does not. At
DC the replica sinks exactly the leg current, because nothing else
draws current from X, so a finite loop gain only leaves X away from
VXREF. That offset reaches the LNA current through the replica's drain
conductance, about 3 to 5% per volt (the 0.3 V between X and the LNA
drain gives the 0.8 to 1.6% of section 1.4). The lna bench was run
outside CI at two crossings with X and VXREF printed at every code
(schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - X against VXREF (mV)
     - Worst point
     - lna bias error (%)
   * - fs, 1.62 V, 85 C
     - -2.8 to +21.4
     - WIDTH 0, CUR 7, VG 1.04 V
     - 1.67
   * - ff, 1.62 V, 85 C, res low
     - -5.0 to +11.6
     - WIDTH 0, CUR 7, VG 0.95 V
     - 2.33

The largest offset, 21 mV, moves the LNA current by about 0.1%, within
the budget. It is largest where VG is highest, near the top of the
OTA's swing, while the 47.8 dB comes from the smallest replica gm.
The loop gain printed beside pm_deg therefore checks the loop's
small-signal model, and the lna row carries the accuracy.

The probe code (loop gain from the voltage and current injections, and
the margin at every downward unity crossing) is checked by pytest on a
two-pole loop with a closed-form margin of 43.6 degrees, and a loop of
the wrong sign is refused.

4 Crossings
===========

Each block's shortest bench was run once outside CI at the crossings of
the specification's ranges, on the schematic with the whole top. The
reference figures are in section 2. The replica loop gave the figures
below (the loop bench here covered widths 0, 1, 3, 7 and 15 only).

.. list-table::
   :header-rows: 1

   * - Crossing
     - lna bias error (%)
     - Phase margin, TEST 00 / 10 (deg)
   * - ss, 1.62 V, 85 C
     - 1.32
     - 79.8 / 81.2
   * - ff, 1.98 V, -40 C
     - 1.30
     - 78.7 / 80.3
   * - ff, 1.62 V, 85 C
     - 2.33
     - 79.2 / 80.7
   * - ss, res low
     - 0.96
     - 74.6 / 75.2
   * - ff, res high
     - 2.00
     - 83.3 / 84.3

The finger error stayed at or below 0.14% at every crossing. The only
crossing failure met (the OTA's output swing at ss, 1.62 V, 85 C) is
described in section 1.4 and was mended. That case is now held in CI
by the slow_hot corner (ss, 1.62 V, 85 C, res and cap low), and ss with
res high against ff with res low are the slow and fast corners, so
every row now runs at the crossings of passives against transistors.

The crossing outside the five corners, ff at 1.62 V and 85 C with res
and cap low, was run again on the circuit with the width-step sequencer
and the larger mirror unit, with a configuration of its own outside CI
(schematic reference, one bench at a time). It met every row that was
run there, and none is kept as a CI row.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff, 1.62 V, 85 C
     - Limit
   * - lna, bias error (%)
     - 2.33 (before the larger mirror unit)
     - 3
   * - loop, phase margin (deg) / loop gain at 1 kHz (dB)
     - 79.1 / 67.4
     - 55
   * - function, error (%) / step_peak
     - 2.36 / 1.055
     - 3 / 1.25
   * - finger, error (%)
     - 0.10
     - 0.5
   * - trim, largest step (%)
     - 1.843
     - 2

The loop bench at fs, 1.62 V, 85 C gave 79.8 degrees and 56.1 dB.

5 Reference layout
==================

espyn_ref is drawn by layout/espyn_ref.py, which writes
build/layout/espyn_ref.gds from the kit's layers with klayout.db and
renders doc/espyn_ref_layout.png (generated by the same script in
``make layout``, never edited by hand). The cell is 57.5 um by
152.6 um, 8773 um2. The figures
in this section come from the extracted layout of commit 2bc1b30 (the
later commits draw the same GDS) in
``signoff run signoff/espyn_ref.toml`` (SIGNOFF PASS: DRC clean in the
KLayout deck and in Magic's full rules, LVS matched, extraction with
capacitance only, the planted layout fault caught by LVS) and from the
schematic in ``signoff sim signoff/espyn.toml trim --corner X
--schematic``.

5.1 Floorplan
-------------

The trim array fills the lower part of the cell. Its 113 units
(W = 1, L = 8) stand in 5 rows of 23 under shared poly strips, with a
dummy row above and below, a dummy column at each end and two fill
dummies, 62 dummies in all. The bit 0 unit holds the centre. Every
other group takes point-mirrored pairs of cells, in order of distance
from the centre, each pair going to the group furthest behind its
share, so every group's centroid is the array's centre and the large
groups reach every row. Each drain drops on met2 to its group's met1
track over the gate, and a p-tap strip runs between the rows.

Above the array two NMOS rows hold the trim switches and output
cascodes beside the bias and start-up devices, then the core pair, the
resistor and the kick capacitor. The core pair is placed as dummy,
four, four, one, four, four, dummy (all W = 20, L = 1), and the four
resistor segments run in series with a dummy segment at each end. The
PMOS devices share one n-well with its own n-tap ring. The mirror
fingers are interdigitated as left, right, dac, dac, right, left
between dummies, the cascodes above them repeat that order, and the
16-device pull-up stack is folded into one column under a shared gate.
A p-tap ring surrounds the NMOS part, and tap columns inside the rows
keep every diffusion within 15 um of a tap.

Every row has a routing channel above and below it. Sources and drains
leave the top of each device on met2 for met1 tracks in the channel
above, gates leave below, and each net that uses more than one track,
or is a port, joins on a met2 spine at the left edge. The ports (VDD,
VSS, TRIM4 to TRIM0, IREF) are labelled on their spines in the top
cell.

5.2 Schematic changes
---------------------

ip/espyn_ref.spice follows the drawing with the changes below. The
circuit, its trim law and its unit sizes are otherwise unchanged.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - PMOS mirror and cascode devices each drawn and simulated as two
       fingers of W = 8 in place of one W = 16 device
     - Interdigitating three single devices is not possible. Equal
       fingers keep the 1:1:1 ratio at every corner, because the kit's
       corner shift depends on each instance's own W.
   * - 2 core, 4 PMOS, 62 trim and 2 resistor dummies added
     - LVS compares them. The trim dummies have their gates on dac_gate
       and the rest are tied to their rail.
   * - Estimated wire loads removed
     - The extraction supplies the wiring capacitance.

With both changes the untrimmed schematic reference moved by 0.3% or
less (10.19 to 10.17 uA at tt, 8.941 to 8.924 uA at slow, 12.00 to
11.97 uA at fast, at each corner's own supply and 27 C), which the trim
absorbs.

5.3 Trimmed reference
---------------------

The table below compares the schematic with the extracted layout at
every corner, at 27 C. The code is picked from the pad reading at
1.80 V and was the same in both. The untrimmed reference is at the
reset code (16).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Untrimmed at 1.62 V (uA), schematic / extracted
     - Trimmed at 1.62 V (uA), schematic / extracted
     - Trimmed at 1.98 V (uA), schematic / extracted
   * - tt
     - 15
     - 10.159 / 10.159
     - 10.015 / 10.015
     - 10.037 / 10.037
   * - slow
     - 24
     - 8.924 / 8.928
     - 9.935 / 9.940
     - 9.957 / 9.964
   * - fast
     - 4
     - 11.947 / 11.940
     - 9.912 / 9.907
     - 9.933 / 9.927
   * - slow_hot
     - 3
     - 12.203 / 12.207
     - 9.947 / 9.951
     - 9.966 / 9.971
   * - fast_cold
     - 26
     - 8.733 / 8.726
     - 9.966 / 9.958
     - 9.994 / 9.985

The worst trimmed reference on the extracted layout is 9.907 uA (fast,
1.62 V), 0.93% low against the specification's 2%. The largest step is
1.845% (slow_hot) on both netlists, against 2%. The two netlists differ
by less than 0.1%, because at DC the extraction adds only junction
areas and wiring capacitance to the same devices.
In signoff/espyn.toml, which now simulates the extracted reference in
every bench, ``signoff sim signoff/espyn.toml trim --corner tt`` gave
10.015 to 10.037 uA and ``pad --corner tt`` a pad error of 0.021%.

5.4 Wiring capacitance
----------------------

The extraction holds 898 fF of wiring capacitance in all (the pex
figure of the run above). Most of it sits on VSS and VDD. Among the
signal nets, build/extracted/espyn_ref.spice gives 244 fF on dac_gate
(the poly strips and comb of the trim array), 47 fF on core_gate,
47 fF on mirror_gate and 44 fF on start_kick, against the 3 to 10 fF
that the schematic once estimated. None of these moves a DC figure.
The extra 44 fF on start_kick takes part of the kick capacitor's step
(128 fF), so the start-up bench was run on the extracted reference at
the slow corner (``signoff sim signoff/espyn.toml startup --corner
slow``). It settled to 0.0004% with the 1 us ramp and 0% with the 1 ms
ramp, and startup_final read 1.002%, as on the schematic.

5.5 Layout failures
-------------------

Each failure met while drawing the cell is kept below with its cause
and fix. The checks are those of ``signoff run signoff/espyn_ref.toml
--only drc,lvs``.

Implant notches between transistors
   Each transistor carried its own n+ or p+ implant, 0.125 um past its
   diffusion. Neighbours of different widths, 0.4 um apart, left
   implant gaps of 0.15 um (25 nsdm.1 and 16 psdm.1 errors against
   0.38 um). One implant rectangle now covers each run of transistors
   of one type in a row.

Metal islands in the pull-up stack
   The inner source and drain columns of the folded stack had met1 over
   their single mcon, 0.067 um2 against 0.083 um2 (m1.6 and Magic's
   met1.6). The inner nodes are joined in li only, so only the two end
   columns now carry metal.

Diffusion too far from a tap
   Magic reported 153 places where N-diffusion lay more than 15 um from
   a P-tap (LU.2), in the trim array and among the bias devices, which
   the outer ring alone could not reach. A p-tap strip now runs between
   the array rows (row pitch 9.3 to 9.5 um), and tap columns stand in
   the NMOS and PMOS rows.

Gate contact near p+ diffusion
   The gate contact sat 0.20 um below its diffusion, which passes for
   NMOS but not for PMOS (licon.9 with psdm.5a, 0.235 um, 38 places).
   Every gate contact now sits 0.24 um below the diffusion.

Trim bench without the other cells
   In signoff/espyn_ref.toml the trim bench lists espyn_ref alone, so
   its netlist held no espyn_dist and ngspice stopped on an unknown
   subcircuit. benches/trim.py now includes ip/ netlists for the cells
   that the netlist under test does not define, and never one for
   espyn_ref.

6 Width steps and replica mismatch
==================================

6.1 Cascode line sequencing
---------------------------

The RC sequencer below was replaced by the settling window of section
8.2, which turns the LNA's new lines on once RF_BIAS has followed VG.
It is kept here as the record of the first fix.

The replica's cascode gates and the LNA's cascode lines are driven
apart. Each width bit drives an internal line (CRk) to the replica's own
cascodes, which follows WIDTHk at once in both directions. The LNA's
line CASk turns off at once, but turns on only when a delay node (DLk)
has charged through a res_high_po of W = 0.35 um and L = 2000 um (about
2 Mohm) into a 50 um x 50 um MIM capacitor (about 5 pF) past the
threshold of a long-channel inverter. A NAND of that inverter chain with
CRk drives CASk, so clearing a width bit drops the line without waiting
for the capacitor to discharge.

The loop therefore sees a new width first and moves VG at once, RF_BIAS
follows through R_ISO and C_D, and the LNA's new units join only after
RF_BIAS has come most of the way. During the delay the LNA runs its
old units at the new gate voltage, so its current is low for a few
microseconds and never high. The reverse order cannot work, because the
loop would then hold the old gate voltage while the LNA's new units are
already on, which is the spike itself. Delaying both together moves the
spike without removing it.

The delay resistor and capacitor are the same res_high_po and MIM as
R_ISO and C_D, so the delay scales with their time constant over the
passive corners. The inverter's threshold, near 0.4 VDD, adds the
process and supply spread. The line's pull-up is a weak PMOS (W =
0.42 um, L = 1 um) and its pull-down stays strong, so CASk is a full
CMOS level once settled. The table below gives the delay to 10% of
CAS3 and its rise from 10 to 90% on the step at 120 us (WIDTH 0 to 15,
CUR 7 to 1), beside the time constant of RF_BIAS fitted from 1 to 3 us
after the step. They come from transients of the function bench's
circuit on the schematic with the lines saved, run outside signoff with
its corner headers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (us)
     - Rise (us)
     - RF_BIAS time constant (us)
     - Delay in time constants
   * - tt
     - 5.11
     - 0.35
     - 2.65
     - 1.93
   * - slow_hot
     - 4.09
     - 0.48
     - 2.01
     - 2.03
   * - fast_cold
     - 6.24
     - 0.26
     - 3.38
     - 1.85

The sequencer draws no static current (supply bench at tt, schematic:
112.46 uA, unchanged). Its cost is area. Each resistor is a meander of
about 1400 um^2 that can sit under its 2500 um^2 capacitor, so the four
bits take about 10000 um^2, about the area of the LNA's C_D.

The peak LNA current in each code hold after start-up, against the
larger programmed value before and after its step, is the project row
step_peak (at most 1.25). The table below gives it with the function
row, from ``signoff sim signoff/espyn.toml function`` on the schematic
at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - step_peak before
     - step_peak
     - function error (%)
   * - tt
     - 14.52
     - 1.052
     - 1.479
   * - slow
     -
     - 1.042
     - 1.044
   * - fast
     -
     - 1.065
     - 2.106
   * - slow_hot
     -
     - 1.039
     - 1.326
   * - fast_cold
     -
     - 1.077
     - 1.646

The circuit before the sequencer was run at tt only. The start-up, lna,
finger and loop figures after the change are in section 6.4.

6.2 Design failures
-------------------

LNA current spike on a width step
   The CAS lines enabled all new LNA units within nanoseconds while
   RF_BIAS still held the old gate voltage behind R_ISO and C_D (2 us).
   On WIDTH 0 to 15 with CUR 7 to 1 the LNA reached 31.09 mA against
   2.1 mA programmed (step_peak 14.52 at tt), and the step from WIDTH
   11 to 15 with CUR 5 to 6 read 1.253. The LNA's lines now turn on
   only after the delay of section 6.1.

Drain coil ringing at the delayed turn-on
   The first sequencer kept the old line driver (pull-up W = 4 um,
   L = 0.15 um), which charges a line in a few nanoseconds. On WIDTH 8
   to 15 with CUR 3 to 7, seven units joined at once and the LNA
   current stepped by about 0.9 mA, which rang the drain coil to
   2.63 mA (step_peak 1.23 at tt). The weak pull-up spreads the step
   over about 0.35 us and brings that hold to 1.03.

6.3 Replica mismatch
--------------------

The replica sets the width-code accuracy on silicon, and no row of the
specification holds it. The kit draws one threshold offset for each
nfet_01v8 instance with a sigma of 3.356 mV um / sqrt(W L mult), times
the same W and L factor as the corner shift (2.36 for 1 um x 0.15 um).
One replica finger thus has a sigma of 20.4 mV and one LNA unit (mult
= 50) of 2.9 mV. At WIDTH = w both average over 1 + w instances, so
Pelgrom's law (Matching properties of MOS transistors, IEEE Journal of
Solid-State Circuits, 1989) puts the floor of the LNA current error at
gm/ID x 20.6 mV / sqrt(1 + w), with gm/ID of one finger at its own
current. The table below compares that floor with the sigma of the
signed error over 20 fixed-seed samples from
``signoff sim signoff/espyn.toml mismatch --corner tt`` on the
schematic. gm/ID comes from a DC sweep of one finger and its cascode at
tt.

.. list-table::
   :header-rows: 1

   * - Case
     - Finger current (uA)
     - gm/ID (1/V)
     - Floor (%)
     - Measured sigma (%)
   * - WIDTH 0, CUR 1
     - 6.0
     - 14.1
     - 29
     - 33.0
   * - WIDTH 0, CUR 7
     - 42
     - 6.8
     - 14
     - 15.7
   * - WIDTH 15, CUR 1
     - 0.375
     - 21.4
     - 11
     - 8.5
   * - WIDTH 15, CUR 7
     - 2.6
     - 16.8
     - 8.7
     - 6.2

The one-finger cases sit 10 to 15% above the floor, because the
current is exponential in an offset this large. The 16-finger cases sit
20 to 30% below it, about one and a half to two times the spread of a
20-sample sigma (16%), so the floor is an upper estimate there. The
distribution legs add little (dnl bench), and the OTA's offset moves X
only.

The levers that keep a 1:50 replica of the same finger were weighed as
follows.

* More replica fingers for each LNA unit. With N fingers a unit and a
  ratio of 1:50/N, the sigma falls as 1/sqrt(N), but the replica legs
  must carry N times the current to keep I_LNA = 50 x 0.6 x CUR x I_REF.
  Each step of N costs 52.5 uA at maximum codes. N = 2 gives 165 uA,
  above the 150 uA design target, for a gain of 1.41. N = 3 gives
  217.5 uA against the 220 uA limit for a gain of 1.73. Holding 3% at
  WIDTH = 0 and CUR = 1 would need N near 100, a replica larger than
  the LNA unit. N also multiplies the replica's area and the capacitance
  at X, and moves the loop's second pole and the nulling resistor, which
  is set to one finger's gm at code 1.
* A larger replica finger. This breaks the corner tracking of a
  repeated finger (Espyn design review, item R1), which costs up to 13%
  of LNA current at the slow corner, more than it saves.
* A longer channel in both. The finger (L = 0.15 um) belongs to the
  LNA, and the replica must copy it.

None of these pays, so the replica was not changed for mismatch. Its
spread is printed by the stretch rows mismatch_w0_c1, mismatch_w0_c7,
mismatch_w15_c1 and mismatch_w15_c7 (sigma of 20 samples at tt) and
must be carried by the model and the trim yield.

6.4 Other rows after the change
-------------------------------

The sequencer sits in front of the LNA's cascode lines only, so the
loop and the operating points should not move. The table below gives
the rows that depend on the replica, from ``signoff sim
signoff/espyn.toml BENCH --corner CORNER`` on the schematic after the
change. The loop bench, about six minutes a corner, was run at tt and
slow only.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup, 1 us / 1 ms (%)
     - startup_final (%)
     - lna_bias (%)
     - finger_error (%)
     - loop_pm (deg)
   * - tt
     - 0.00005 / 0
     - 1.107
     - 1.282
     - 0.018
     - 79.07
   * - slow
     - 0.0004 / 0
     - 1.006
     - 1.013
     - 0.113
     - 77.96
   * - fast
     - 0 / 0
     - 1.599
     - 1.990
     - 0.139
     - not run
   * - slow_hot
     - 0 / 0
     - 1.024
     - 1.327
     - 0.010
     - not run
   * - fast_cold
     - 0.0008 / 0
     - 1.320
     - 1.326
     - 0.128
     - not run

7 Model and yield
=================

7.1 Model terms
---------------

espyn/model.py writes the LNA current at one width and current code as
the programmed value times three terms, each taken from block runs at
the corner of the run:

.. math::

   I_{LNA} = 50 \cdot 0.6\,CUR \cdot I_{REF}\,(1 + e_{leg})(1 + e_{drain})(1 + e_{deg}),
   \qquad I_{REF} = I_C \, (N_0 + TRIM) / 28

The model bench (benches/model.py) takes its parameters from four decks.

.. list-table::
   :header-rows: 1

   * - Deck
     - Block run
     - Parameters
   * - model_bias
     - reference, distribution, OTA and mux, with a transconductance
       from VG into X in place of the replica so the loop stays closed
     - I_C and N0 from codes 0 and 31, the leg ratio and X against VG
       at each current code (the loop's residual)
   * - model_finger
     - replica at WIDTH 0 with X at VDD - 0.25 V and VDD - 0.35 V, the
       LNA's fixed unit at VDD, and a bare finger with its source at 0
       and at 10 mV
     - one finger's and one unit's current against their own VGS, the
       drain sensitivity, R_REP, R_LS, R_LD and the body coefficient
   * - model_noise
     - replica input noise, leg current noise and R_ISO into the LNA's
       decoupling, each at the operating point the model predicts
     - noise densities and the R_ISO and C_D transfer
   * - model_circuit
     - whole circuit with lna_core at the 16 width codes for CUR 1 and 7
     - the transistor currents the model is judged against

The replica gate is solved so that 1 + WIDTH fingers, each at its drain
X and with its source lifted by the leg current through R_REP, carry the
leg current. The LNA current at that gate is solved with its own source
drop across R_LS and the other units' drop across R_LD. The drain term
is one LNA unit against 50 fingers at the same VGS and their own drain
voltages. The degeneration term holds the rest, that is the difference
of the two source drops with the body effect. The terms at tt, from
``signoff sim signoff/espyn.toml model --corner tt`` on the schematic
with the extracted reference, are given below.

.. list-table::
   :header-rows: 1

   * - Point
     - e_leg (%)
     - e_drain (%)
     - e_deg (%)
     - Model against transistors (%)
   * - WIDTH 0, CUR 1
     - -0.103
     - +1.302
     - -0.014
     - -0.03
   * - WIDTH 0, CUR 7
     - -0.105
     - +0.817
     - -0.035
     - -0.03
   * - WIDTH 15, CUR 1
     - -0.101
     - +1.406
     - -0.022
     - -0.03
   * - WIDTH 15, CUR 7
     - -0.102
     - +1.312
     - -0.108
     - -0.04

The drain term is the largest. X sits 0.3 V below the LNA drain, and the
cascodes pass 0.8 to 1.4% of that into the finger current. The model
row holds the worst of the 32 points to 1%. In the run of
``signoff sim signoff/espyn.toml model`` at the five corners the worst
was 0.066% (fast_cold), and CI gives the figures in the datasheet.

The noise part follows the same route. The loop holds VG at the replica
input noise plus the leg noise over the replica's gm, R_ISO and C_D pass
that with their transfer, and R_ISO adds its own noise through the same
pole. At WIDTH 0 and CUR 1, 1 MHz, tt, the model gives 8.13 nV/rtHz
(replica 6.94, reference 1.84, R_ISO 3.81), against 7.49 nV/rtHz from
the noise bench on the whole circuit. The model leaves out the OTA's own
noise and takes the loop gain as large at 1 MHz, where the loop still
has a gain of a few. It prints this figure (model.vn_nv) beside the
noise row but no row judges it.

7.2 Model failures
------------------

Four faults were found while the model was brought to the transistors
at tt. Each is recorded with its cause and fix.

* X held by a voltage source made the OTA rail its output, and every DC
  point of the sweep fell back to a transient operating point (595
  fallbacks in one run, over ten minutes). A transconductance from VG
  to X now closes the loop in the deck, and its offset is swept, so VG
  walks across its range while the OTA holds X. Each DC point still
  starts with gmin stepping, so the sweep has five points a code,
  0.2 V apart in offset, which X and the leg follow in straight lines.
* The first LNA unit curve carried its whole coil drop and the model
  took the N units' drop on top of it. The model then sat 0.66% low at
  WIDTH 0 and CUR 7. The unit's own drop is now left in its sweep and
  only the other units' share is added.
* A second LNA sweep with VLNA 50 mV lower was meant to give the drain
  sensitivity, but VLNA is also the fixed unit's cascode gate, so it
  read 3.4% for 50 mV where the drain alone moves the current by under
  0.1%. The LNA unit now takes the drain sensitivity of the replica
  finger, which is the same device pair, from the two X sweeps.
* With one finger and one unit swept at a source near 0 V, the model
  missed the body effect of the 2.6 mV that R_REP and R_LS lift the
  sources by at WIDTH 15 and CUR 7. Sixteen fingers then carried 1%
  less than sixteen times one finger at the same VGS, and the model
  read 0.93% against the transistors. A bare finger swept with its
  source at 0 and at 10 mV now gives the body coefficient (about 0.2),
  and both the replica and the LNA carry it. The worst point fell to
  0.045% at tt.

Three more faults came up in the benches around the model.

* In the first model_bias deck the CUR0 source line lacked its ground
  node, so CUR0 floated near 1.08 V and the leg carried almost no
  current. The loop sweep then showed VG equal to the plant's offset at
  every point. The line now names both nodes. The model bench prints the
  leg term of every point, where a dead leg would read -100%.
* The first block sigmas were taken from a netlist saved in an earlier
  run, before the distribution units grew to W = 64, L = 4, and gave a
  copy sigma of 0.84% against 0.42%. The sigmas are now measured inside
  the yield bench on the netlist that signoff gives the run (design
  review, item Y2).
* With the model, the yield and the second fault added, the whole CI
  run took about 36 minutes, over its 30-minute aim. The start-up
  bench's largest time step now grows with the ramp (220 ns for 1 ms,
  the 1 ms run fell from about 200 s to 21 s), the noise band has five
  linear points, trim_measure starts with gmin stepping, and the model's
  loop sweep has five points a code. The figures held at tt, except the
  start-up settle error on the 1 us ramp (0.00005% to 0), and CI took
  22 minutes afterwards.

7.3 Production trim and its yield
---------------------------------

The trim bench reads the pad as a tester would, through espyn/trim.py
(section 2.1), and the yield bench (benches/yield.py) runs the same
procedure on 2000 model dies a corner (numpy generator seed 8). Each
die draws the core current, the fixed group and each trim bit of the
trim mirror, and the pad copy from sigmas that espyn/sigmas.py measures
at the start of the run. That function runs 20 copies of each block
with mismatch on (seed 11, one more for each reference copy), so the
spread always comes from the netlists of the run. A die counts as good
when its trimmed reference is within 2% of 10 uA at 1.62 and 1.98 V,
27 C. The LNA figure beside it draws 16 finger and 16 unit thresholds
and a leg error for each current code, and asks for 3% at every width
and current code.

The table below gives the trim yield at each corner with one term of
mismatch left out at a time, from the yield arithmetic on the laws and
sigmas of ``signoff sim signoff/espyn.toml yield`` at the five corners
(1000 dies, seed 8).

.. list-table::
   :header-rows: 1

   * - Corner
     - All terms (%)
     - Without core (%)
     - Without trim units (%)
     - Without copy (%)
   * - tt
     - 99.8
     - 100.0
     - 99.9
     - 100.0
   * - slow
     - 95.2
     - 99.9
     - 95.4
     - 95.3
   * - fast
     - 97.6
     - 99.8
     - 98.1
     - 97.9
   * - slow_hot
     - 94.3
     - 100.0
     - 94.0
     - 94.1
   * - fast_cold
     - 89.2
     - 100.0
     - 89.3
     - 89.4

The core current's mismatch (sigma 4.6 to 4.9% over the corners) limits
the trim yield. At the corners where the resistor is far from typical
the nominal code already sits near an end of the range (24 to 26 at slow
and fast_cold, 3 to 4 at fast and slow_hot), so a die one or two sigma
further out needs a code beyond 0 or 31 and is refused by the procedure
as out of range. The pad copy (sigma 0.42%) and the trim units
(sigma 2.2% a unit) cost under half a percent of yield. Raising the
yield needs either a wider range, which a sixth trim bit gives at the
same 2% step, or a smaller core spread, which needs about four times the
area of the core pair and its PMOS mirror to halve.

The LNA figure is 0% at every corner. One replica finger has a threshold
sigma of 16.7 to 16.9 mV, and at WIDTH 0 and CUR 1 (gm/ID near 14) that
alone spreads the LNA current by about 24%, so nearly every die misses
3% at some code. Section 6.3 gives the levers, none of which fits the
supply limit.

7.4 Second circuit fault
------------------------

tests/faults/replica_finger_wrong_line.patch hangs the cascode of the
last finger of width bit 3 on the bit 2 line, a one-character slip when
the group is copied. The replica then holds one finger too many at
WIDTH 4 to 7 and one too few at WIDTH 8 to 11. The model takes one finger
for each LNA unit, so the model row catches it: 19.8% at tt in a run of
``signoff sim`` on a patched copy, against its limit of 1%.

8 Code steps, test modes, power-up and the LNA supply
=====================================================

The signed-off circuit misbehaved between the rows: on code steps, in
the test modes, on a slow power-up and with the LNA's own supply off
VDD (design review, items N1 to N4). Each was mended at its cause and
is held by a project row. Unless a section names another run, its
figures come from ``signoff sim signoff/espyn.toml BENCH --corner
CORNER -j 1`` on the schematic with the extracted reference.

8.1 LNA supply pin
------------------

The LNA's fixed cascode gate and its CAS lines sit on the LNA's own
supply, which an IR drop can put up to 100 mV below VDD. The replica's
fixed cascode gate, the drivers of its own cascode lines (CRk) and the
drivers of the CAS lines now hang from a VLNA pin tied to that supply,
so the replica's cascodes see the gate voltage that the LNA's see. The
drain reference VXREF hangs from VLNA too (2 uA through 150 kohm), so
the replica drain X stays 0.3 V below the LNA's drain whatever the
offset between the two supplies. VLNA may lie from VDD - 100 mV to
VDD + 50 mV. The upper end is set by the distribution legs, whose
headroom shrinks as X rises toward VDD.

The supply_split bench holds VDD at the corner's supply and sweeps VLNA
over that range in 50 mV steps at WIDTH 0 and 15 and CUR 1 and 7. Every
point must keep X within 50 mV of VXREF, so the bench also checks the
legs' headroom at the upper end. The project row supply_split holds
the LNA current's change against VLNA = VDD to 0.5%. The table below
gives the runs of ``signoff sim signoff/espyn.toml supply_split`` at
each corner, on the schematic with the extracted reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - VXREF from VDD (%)
     - VXREF from VLNA (%)
   * - tt
     - 0.426
     - 0.073
   * - slow
     - 0.408
     - 0.080
   * - fast
     - 0.523
     - 0.084
   * - slow_hot
     - 0.373
     - 0.092
   * - fast_cold
     - 0.484
     - 0.065

Two failures were met on the way.

VXREF on VDD
   With only the cascode gates on VLNA, VLNA = VDD - 100 mV lowered the
   LNA drain by 100 mV against X, and the cascodes passed that into the
   finger current. The LNA current moved 0.52% at fast, over the 0.5%
   of the row. VXREF now hangs from VLNA.

The IP's VLNA current counted as LNA current
   The benches took the LNA current as the current of the LNA's supply
   source, which now also feeds the 2 uA of VXREF. The lna row read
   2.01% at tt against 1.30% before. espyn_bench now meters its VLNA
   pin (VIVLNA), every bench subtracts that meter from the supply
   current, and the supply bench adds it to the IP's own current.

8.2 Settling window
-------------------

espyn_settle replaces the RC delay of section 6.1. Every WIDTH and CUR
bit meets a copy of itself through a slow inverter, so for 3 to 10 ns
after either edge of any bit a wired pair of nodes flags it, and the
release of the power-up hold does the same. The flag empties two
timing capacitors that charge again from VBP at about 0.125 uA, so their
time follows I_REF as the OTA's own slew does. WIN stays high while
both sit below their thresholds and falls as soon as either charges
past its own. The shorter timer is also emptied for as long as
the follower slews, so WIN falls about 0.7 us after RF_BIAS last came
within about 9 mV of VG. The longer one, three times the capacitance,
closes the window 1.4 to 3 us after the edge whatever the follower
does, so the window can never stick open.

During the window a symmetrical OTA follows VG onto RF_BIAS. Its input
pair (nfet_01v8_lvt, W = 20 um, L = 0.5 um, weak inversion) takes VG on
one gate and RF_BIAS on the other, so VG sees only a gate and C_D is
the follower's own dominant pole. Each output side is eight units of
its mirror, 24 uA at rest and up to 48 uA in a slew (2.4 V/us into
C_D). The output reaches RF_BIAS through a transmission gate that
closes after the bias is up and opens before it falls, because a
follower that shut down behind a closed switch kicked about 12 mV into
C_D. Closed, the switch leaks picoamperes, where the lvt pull-up leaks
nanoamperes hot and 0.17 nA through R_ISO already moves the LNA current
by 0.05%. The follower stays on about 1.4 us after WIN falls, while the
LNA's new cascode lines rise and their units push 5 to 12 mV into
RF_BIAS. R_ISO stays between VG and RF_BIAS in every state.

In espyn_replica the replica's own cascode lines still follow WIDTH at
once. Each LNA line CASk turns off at once and turns on only after the
window that its own edge opened has closed. A latch per bit holds the
line on through later windows and is cleared with the bit. The latch is
set from a copy of the bit delayed by about 40 ns (WDk, a long-channel
inverter on a MIM unit), because CRk rises within a nanosecond of
WIDTHk while WIN takes a few nanoseconds to rise. The
weak pull-up of each CAS driver stays, so each line still rises over
about 0.35 us. The RC delay's resistors and capacitors (about
10000 um2) are gone.

The function bench keeps its first ten steps and adds, held 12 us each,
WIDTH 15 to 0 and 0 to 15 at CUR 7, 15 to 1 and 1 to 15 at CUR 1, 7 to
8 and 8 to 7 at CUR 4, CUR 0 to 4 at WIDTH 7 and CUR 0 to 7 and 7 to 0
at WIDTH 0. It prints settle_us, the longest time from a code edge
until the LNA current stays within 3% of its final value (for a step
to CUR 0, within 3% of the programmed value before it), and step_dip,
the lowest LNA current in a hold against the smaller programmed value.
The loop bench runs a third pass over every width code at CUR 1 and 7
with WIN forced high, so the follower is on while the margin is read.
At tt the function bench gave settle_us 1.7 us, step_peak 1.08 and a
function error of 1.45%, and the loop bench 74.2 deg with the window
open (WIDTH 0, CUR 1). The CI run of 414a3ea (schematic with the
extracted reference, every corner) gave settle_us 1.38 to 3.05 us
(fast), step_peak 1.08 to 1.19 (fast_cold), step_dip 0.062 to 0.064,
the function error 1.06 to 2.08% (fast) and loop_pm 69.99 degrees at
slow_hot with the window open, against 75.27 with it shut. The
datasheet's section 6 gives them at each corner.

Failures met while the window was designed:

Floating latch node
   The first latch had the delayed bit on top of its set stack. The
   stack node floated at VSS once WIN rose, shared its charge with the
   latch when the bit rose, and flipped it inside the window. WIN's
   complement now sits on top of the stack.

Short bit pulses
   A bit pulse near 1 ns left the longer timer partly full at the slow
   corner and cut the window short. A weak pull-up now stretches the
   reset to 9 to 26 ns.

Follower shut down behind a closed switch
   Turning the bias and the switch off together kicked about 12 mV into
   C_D. The switch now opens about 4 ns before the bias falls and closes
   after it rises.

8.3 Pad buffer
--------------

The 100 kohm series path from VG to the pad is gone. In TEST = 10 a
single-stage folded-cascode follower reads RF_BIAS on one gate of its
input pair and drives the pad, which is also its other gate, so a
driven or charged pad reaches VG and RF_BIAS only through gate
capacitance. Its bias is the copy leg's 10 uA, steered into the
buffer's bias diode in TEST = 10 in place of the pad, so it adds
nothing to VBP or VBPC. The input pair is nfet_01v8_lvt (W = 20 um,
L = 0.5 um, 3 uA each), because pfet_01v8 cannot take 1.05 V at
VDD = 1.62 V and nfet_01v8 needs about 0.7 V of gate drive cold. The
tail leaves 0.08 V with RF_BIAS at 0.45 V (fast). The fold sources (8 uA
a side), the PMOS cascodes at about VDD - 0.3 V and a self-biased NMOS
cascode mirror complete it, and a 1.2 pF MIM on the pad keeps 83 deg of
margin on a bare pad (23 deg with its 30 fF of wire alone). Off, every
bias line is pulled to its rail and the buffer leaks at most 18 pA into
the pad at fast. TEST = 10 draws 32 uA more than TEST = 00 at tt. The
supply row (TEST = 01) did not move.

The buffer was simulated alone outside signoff, with the distribution
cell and an ideal 10 uA reference, with its loop opened at the feedback
gate. Into 100 pF with 10 Mohm the margin is at least 89.99 deg at 0.45
and 1.05 V at every corner, and the pad reads RF_BIAS within 2.04 mV
from 0.45 to 1.1 V (slow at 0.45 V reads 3.6 mV low, below slow's own
RF_BIAS range). The testmode bench runs TEST 01 to 10 to 00 six times
at WIDTH 15, CUR 7 and at WIDTH 0, CUR 1: with the pad held at 0, 0.9
and 1.8 V through 1 kohm, floating on 100 pF after the tester held it
at 0 and at 1.8 V, and read with 10 Mohm and 100 pF. The steady change
of the LNA current is at most 0.012% at every corner, and all of the
test_shift figure comes from edge peaks, worst at slow with the pad
held at 1.8 V, where the copy leg recovers from driving back into the
pad in TEST = 01.

At fast the fold nodes overshoot to 2.05 V for 0.28 us in all at the
turn-off edges. The copy-select node CA of the existing decode charges
to 2.34 V after the 01 to 10 edge, as it did before the buffer. Both
are written down here and were not mended.

Failures met while the buffer was designed:

Bias from the distribution
   Fold sources built as distribution cells on VBP and VBPC dumped
   charge onto the IREF line when their cascode gates switched, and the
   01 to 10 edges moved the LNA current by 1.87 to 2.33% even with one
   cell and a local mirror. The bias now comes from the copy current.

Tail ahead of the folds
   A tail mirrored from the bias diode turned on in 50 ns, while the
   PMOS gate line took 0.5 us, pulled the fold and tail nodes to VSS
   and drew 1.4 to 1.7 mV from RF_BIAS (about 1.1% of LNA current). The
   tail now mirrors a PMOS unit on the fold line.

Floating fold nodes
   Left floating when off, the fold nodes sat at up to 2.09 V after a
   turn-off edge. They are now held at VDD.

Bare pad
   With its 30 fF of wire alone the margin was 23 deg. The 1.2 pF output
   capacitor was added.

8.4 Power-up hold
-----------------

espyn_hold keeps HOLD high from the start of the supply ramp until the
reference carries most of its current. HOLD powers the OTA down as code
0 does, so VG sits at VSS and the LNA stays off while the supply, the
reference and the codes come up. It is a plain CMOS output, so a second
bias line can take it too.

Three copies of the distribution's unit cell hang from one top unit on
VBP. Two in series feed SENSE into 3.2 Mohm of res_high_po, the core
resistor's own material, so SENSE follows I_REF x R_core, which is near
PTAT and carries no resistor corner. The third pulls DET up, and an
NMOS gated by SENSE pulls it down. Both sides scale with I_REF, so the
trip does not move with VDD, and it sits at I_REF of 3.6 to 4.3 uA at
every corner. Until the reference starts, four long PMOS devices in
series and a 128 fF kick capacitor hold DET high, because their
threshold lies 0.3 to 0.4 V above that of the sense device. DET reaches
HOLD through two inverters. While HOLD is high a switch shorts the
lower 1.3 Mohm of the sense resistor. Once released, the short opens,
so SENSE stands 1.7 times higher, and a second switch opens the DET
branch to save its current. The hold returns only when I_REF falls under about
1 uA, 120 to 220 mV of VDD below the release. No separate supply
detector is needed, because the reference reaches the trip current only
at 0.97 to 1.24 V, where the static decode of TEST and CUR has long
resolved (HOLD follows VDD from 0.5 to 0.7 V up on slow ramps).

The table below gives the release on the 1 ms ramp, the return on a
ramp back down and the release time after the end of a 1 us ramp, from
transients of the start-up bench's circuit on the schematic with the
extracted reference, run with signoff's corner headers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, VDD / I_REF
     - Return, VDD / I_REF
     - Release after a 1 us ramp (us)
   * - tt
     - 1.090 V / 3.76 uA
     - 0.921 V / 0.45 uA
     - 2.99
   * - slow
     - 1.234 V / 4.12 uA
     - 1.110 V / 0.85 uA
     - 4.81
   * - fast
     - 0.970 V / 3.65 uA
     - 0.747 V / 0.21 uA
     - 1.91
   * - slow_hot
     - 1.012 V / 4.24 uA
     - 0.772 V / 0.21 uA
     - 2.13
   * - fast_cold
     - 1.198 V / 3.61 uA
     - 1.064 V / 0.56 uA
     - 4.49

The lowest running I_REF at the reset code is 7.2 uA (fast_cold), about
1.7 to 2 times the trip. At code 0 at the slow corner I_REF is about
5.7 uA (estimated from the trim law, not simulated), so the margin there
is about 1.3. With 60 mV peak to peak of 100 kHz ripple on a 1 ms ramp,
HOLD fell once at tt, slow and fast_cold. Once released the hold draws
0.55 to 0.88 uA.

The start-up bench prints ramp_peak, the largest LNA current from the
start of the ramp to 50 us after its end against the programmed value,
with the pad held at 0.9 V through 1 kohm. Before the hold the 1 ms ramp
peaked at 4.30 times the programmed current at tt (9.20 mA), 2.78 at
slow and 8.39 at fast_cold (12.74 mA), read from the bench's curve file.
A 10 ms ramp at fast_cold with the pad held at 0.9 V through 1 kohm,
run once outside CI in a deck of the start-up bench's circuit, peaked at
13.06 mA with 291 us above 3 mA before the hold, and at 1.541 mA (1.014
of its programmed 1.519 mA) with it, never above 3 mA.

Four failures were met while the hold was designed.

Early trip against a weak leaker
   The first cut compared the sense current in 1.2 Mohm against a PMOS
   leaker, which is weak at low VDD, so the hold released at 36 to 39%
   of I_REF at tt on the 1 ms ramp (VDD 1.087 V). DET's pull-up now
   comes from the reference itself.

Too little margin cold
   With 1.5 Mohm in the upper segment the release needed 4.7 to 6.5 uA
   against 7.2 uA running at fast_cold. The segment is now 1.9 Mohm.

Static current
   With the DET branch always on, the hold drew 1.1 to 2.1 uA. The
   switch that opens it once released brought that to 0.55 to 0.88 uA,
   and moved the return from about half the trip current to under 1 uA.

Floating node in a scratch run
   A scratch copy that removed the old pad path but left its wire
   capacitor had a floating node, so its operating point fell back to a
   transient one with no reference current. The scratch copy now drops
   the capacitor too.

8.5 Noise and R_ISO
-------------------

With the window in place R_ISO no longer sets the step settling, so a
larger R_ISO was tried for the noise stretch row. With 300 kohm in
place of 100 kohm (tau 6 us with C_D) the noise bench at tt read
2.75 nV/rtHz against 7.44 with 100 kohm, because the R_ISO and C_D pole
moves from 80 kHz to 27 kHz and R_ISO's own noise falls as
1/sqrt(R_ISO) past that pole. The same run gave settle_us 1.77 us,
step_peak 1.065, startup and ramp_peak within their rows, but the
function row read 2.40% at tt against 1.45% with 100 kohm, because a
hold of 12 us ends before the follower's residual offset has decayed
through the slower pole. That leaves too little of the 3% for the
fast corner, where the function row already reads near 2%, and it was
not run at the other corners. R_ISO therefore stays at 100 kohm and the
noise row stays missed. What limits it is the follower's offset at the
end of the window, which a larger R_ISO lets linger, not the start-up,
which the window now drives too. These figures come from ``signoff sim
signoff/espyn.toml BENCH --corner tt`` on the schematic with the
extracted reference, in a copy of the tree with R_ISO changed.

8.6 Bench time
--------------

Most benches spend their time on operating points of the whole
circuit. From the kit's default start direct Newton fails and gmin
stepping takes 500 to 800 iterations an operating point (about 0.55 s).
Three changes cut the time without dropping a case, a corner or a
sample. The figures below are run times of ``signoff sim
signoff/espyn.toml BENCH --corner tt -j 1`` before and after, with the
same figures to the last digit printed.

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - Before (s)
     - After (s)
   * - KLU in place of Sparse, in every deck but the two noise decks
     - lna, loop, trim, pad, dnl
     - 71, 212, 96, 21, 7
     - 44, 128, 77, 16, 5
   * - save only the vectors a deck reads, where it keeps a plot a point
     - lna
     - 71
     - 57 (before KLU)
   * - the mismatch samples of ref_trimmed_mismatch take a bench of
       their own (trimmed), which runs the production trim and one
       operating point at the trimmed code, in place of the 32-code
       sweep and the 14 LNA points
     - trim, per sample run
     - about 30
     - about 5

Two faster starts were tried and dropped. A DC sweep of the trim code
gave the same figures in the same time, because ngspice's continuation
from the last point fails on this circuit and every point falls back to
gmin stepping. Starting values (.nodeset) for the reference core, the
OTA and the loop let direct Newton converge in about 30 iterations at
tt, fast and slow_hot (lna bench 18 s), but at slow and fast_cold every
point failed first and the bench took 113 and 154 s, so no starting
values are set.

With the settling window in place the lna bench took 282 s at tt
(``signoff sim`` with ``-j 1``), and the clean-clone CI run of
7aaf605 spent about 4.1 hours of run time in its benches, read from the
run folders' file times with eight runs at once. A run of 9 operating
points of the lna deck at tt took 15800 Newton iterations, and 5900 with
espyn_settle replaced by a stub. Replacing in turn each of the three
timer sources with a resistor found the cause: the hold-over timer
(RTAIL). Its capacitor sits at VDD in DC, held there only by its 0.125 uA
PMOS source, and through gmin stepping the node starts low, which turns
the follower on against the OTA loop until gmin is small. A 1 ohm tie
of RTAIL to VDD in the operating-point benches (RTLTIE, beside the WIN
tie) gave 6330 iterations and the same figures to the last digit
printed, and the lna bench took 90 s at tt. Ties of RMIN, RMAX, BM, BON
or CA and CB as well took off 3 to 13% more and were not kept. A keeper
PMOS on each timer, which would have been a change to the cell, left
the count at 16900 and was dropped. A test checks that each tie names
a node that the cell has, because ngspice makes a new node for any
name it is given.

The bench time still misses its budget of 1.5 hours summed and 30
minutes for ``.ci/run`` on eight cores. The clean-clone run of 73225b1
took 34.9 minutes, with 227 minutes of CPU time, and its run folders'
file times give 12430 s for the whole circuit's benches and 520 s for
the drawn reference's: loop 2260, yield 1440, trim 1310, noise 1240,
dnl 1220, pad 1040, function 980, startup 750, lna 670 and the rest
under 460 each. The run of 21e7e1f on the same machine gave 10050 s
for the same benches, so these readings move by about a quarter from
run to run. Most of the time is operating points, each of which ngspice
finds by gmin stepping from scratch (about 600 Newton iterations), and
the loop bench takes two a code because each AC analysis makes its own.
A DC sweep would start each point from the last, but on this circuit
every point of a sweep falls back to gmin stepping even when the swept
source drives nothing, so continuation saves nothing. With rshunt of
1 Tohm the extracted reference alone then converges in about 55
iterations a point, and the LNA core alone needs no rshunt, but the
whole circuit with rshunt still steps every point, so some other cell
stops Newton from converging at its own solution. Finding that cell is
the next lever on the bench time. Section 9 finds that no cell stops the
sweep: the simulator's compatibility mode does. Other gmin factors (3 to 1000),
direct Newton first and rshunt on the operating points were run at tt
and none saved more than 15%.

8.7 Operating points with the window
------------------------------------

In the clean-clone CI run the dnl bench's mismatch sample 14 at fast
found no operating point at CUR 3 to 5: gmin and source stepping
failed and the transient fallback left RF_BIAS 0.1 to 0.46 mV off VG.
The same sample with espyn_settle replaced by a stub converged, so the
window's free timers defeat the solver's stepping. In DC no code edge
exists and WIN is low, so every operating-point bench now ties WIN to
VSS through 1 ohm, and the loop bench lifts the tie for its pass with
the window open. On that sample the tie gave dnl 0.00926 LSB, the figure
of the stub. The next clean-clone run (7aaf605) then failed the
start-up bench at fast_cold with the 1 us ramp: its operating point,
which only gives the programmed current, fell back to a transient one
with no reference current, and the bench stopped as it must. The
start-up bench now ties WIN and RTAIL for that operating point and
lifts both ties before its ramp, which starts from every node at zero.
At fast_cold it then gave startup_final 1.35% and ramp_peak 1.124 on
the 1 us ramp.

Two bench faults came to light in the same runs:

Ramp-peak guard
   The start-up bench stopped with an error when the LNA peak stayed
   under half the programmed current. With the planted cut of the
   start-up kick the circuit never starts, so the bench stopped and
   startup_final gave no value where it must fail, and signoff rejected
   the fault. The guard now stops only for a current of the programmed
   size with the wrong sign (a metering error). A circuit that never
   starts prints its small peak, and startup_final fails it as a figure
   (100% at tt for the planted fault). A test case of 3 nA against 2 mA
   holds that behaviour, and the swapped-sign case still stops the run.

Open-window label of the loop bench
   The loop bench's third pass was labelled 0_window, which ngspice
   reads as the number 0, so its worst case wrote over the TEST = 00
   file and the loop plot called the open-window case TEST 00. The pass
   is now labelled window, writes its own file, and the plot reads all
   three files and names the pass. The figures printed did not change
   (69.99 to 82.09 degrees over the 14 values in both runs).

9 Simulation speed
==================

The benches spend their time on operating points of the whole circuit
(4058 equations, most of them the body nodes of the kit's transistor
model). From scratch, direct Newton fails and dynamic gmin stepping
takes 569 iterations at tt (0.69 s, 0.47 s of it device loading). The
causes below were found on the lna bench's circuit at WIDTH 15, CUR 7,
tt, with KLU, counting iterations with ``rusage``.

9.1 What holds up Newton
------------------------

The replica loop
   With the reference, the hold, the window and the mux replaced by
   stubs and the LNA removed, an operating point still takes 416
   iterations. Opening the loop as well, by a stub for the OTA or for
   the replica, brings it to 69 or 97, and Newton then converges
   directly. Fixing a shunt conductance on every node (gshunt) shows
   where the iterations go: 45 at 1 uS and 385 at 0.1 uS, so the work
   sits where gmin stops swamping the OTA's 2 uA bias cells and the loop
   closes. This is the loop's own gain (X is a cascode node at about 10
   Mohm, and the loop gain is of order 10^7), not a flaw of a cell.

The reference core
   The reference alone takes 224 iterations, 63 of them down to 1 uS and
   111 more down to 0.1 uS, where its core turns on. This is the positive
   feedback of the beta multiplier, which the start-up branch is there
   to resolve.

The hold and the window
   A stub for the hold saves 17 iterations of 569, one for the window 14,
   and one for the mux none. With the window's WIN and hold-over ties in
   place (section 8.6) neither holds up Newton.

Nodes held by leakage
   Two converged solutions of the same point, one by gmin stepping and
   one started from nodesets, differ only at the inner nodes of series
   stacks whose devices are both off: the OTA's NOR3 (DN2 by 1.5 mV, DN1
   by 0.08 mV), the replica latches' pull-up stacks (QN0 to QN3 by 0.22
   mV, QU0 to QU3 by 0.05 mV) and three stacks in the window (FN, SWM,
   C0F). Every branch current agrees to 1e-8. These nodes have a DC level,
   set by the leakage of the two off devices, as in any static CMOS gate,
   and nothing shows that they cost iterations: tying the OTA's enable,
   which that NOR3 drives through a second gate, to its level gave 459
   iterations against 416. They are left as drawn.

The sweep itself
   A DC sweep ran a full operating point at every point, even when the
   swept source drove nothing. The cause is the HSPICE compatibility mode
   (``ngbehavior=hsa``) of signoff's ngspice start-up file, under which
   ngspice solves each sweep point from scratch. A chain of 20 kit
   inverters takes 16 iterations a point with it and 4 without. The kit
   is read in that mode, so a deck that sweeps sets ``ngbehavior=a`` once
   its circuit is in and sources a stub circuit
   (benches/continuation.spice), which puts the new mode in force for the
   circuit already read, then goes back to its own circuit. A continued
   point stops as soon as Newton's update is inside reltol, where a point
   from scratch ends well inside it, so the decks that sweep set reltol to
   1e-5, for the sweep alone where the deck also solves operating points
   (trim_measure, model_bias), because gmin stepping can fail under it
   where it converges at the default (section 9.3). On the replica finger sweep of the yield bench the largest
   current moved by 9.6e-4 of its value at the default reltol and by
   1.9e-7 at 1e-5.

The first three points of a sweep
   Every DC sweep solves its first three points by gmin stepping, even
   when the swept source drives nothing: on the lna bench's circuit at
   WIDTH 15, CUR 7, tt (KLU, reltol 1e-5, outside the compatibility
   mode) sweeps of 2, 3, 4, 5 and 6 points stepped gmin 2, 3, 3, 3 and 3
   times, and from the fourth point on each point took 2 iterations. An
   operating point or a short sweep of the same point just before did not
   spare points 2 and 3 (4 and 6 gmin steppings). A sweep therefore pays
   three operating points before it saves any.

Cold start with every node held
   Each of the 316 named nodes of the lna bench's circuit was held at its
   own solved voltage through a 1e12 H inductor (closed at DC, open in
   AC) and the operating point solved again from scratch (tt, WIDTH 15,
   CUR 7). With Sparse it converged by direct Newton in 7 iterations, with
   the same LNA current to 2e-11 of its value. With KLU direct Newton
   failed and gmin stepping took 1277 iterations; taking out either
   device of espyn_settle's RESET inverter (XRSP or XRSN) brought it to 9,
   although both of its nodes were held. The cause of that difference was
   not found. With Sparse, holding the 71 nodes of the OTA, the reference
   and the loop (X, VG, RF_BIAS, VBP, IREF, ICOPY) left 210 iterations,
   the 253 nodes of every cell but the reference 325, and the 272 nodes
   of the bench top 7. With nothing held the same point took 581
   iterations (Sparse) and 634 (KLU). Newton's trouble from a cold start
   is therefore spread over most of the circuit, the logic included,
   rather than held at one node that lacks a DC path.

9.2 Changes kept
----------------

Each change keeps every case, code, corner and sample. The times are
runs of one bench at tt with ``signoff sim ... -j 1`` on the commit
before the changes and after them, with other runs sharing the machine,
so they are indications. The figures printed at tt were the same to the
last digit printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before (s)
     - After (s)
   * - dnl
     - gmin stepping from the start of each operating point
     - 10.3
     - 8.6
   * - pad
     - one DC sweep of the trim code, continued, in place of 32
       operating points
     - 28.0
     - 8.9
   * - trim (and the reference's own configuration)
     - the 32-code sweep continued (13 of 31 codes still fall back to
       gmin stepping where several bits turn at once); gmin stepping from
       the start in each pad reading
     - 179
     - 104
   * - yield
     - the reference, distribution and finger sweeps continued; gmin
       stepping from the start in the distribution deck
     - 164
     - 86
   * - model, and the yield bench's bias deck
     - the sweeps of the drain offset continued, with reltol 1e-5 set for
       the sweeps alone; the model bench's bias deck took 9 s and 5 s
     - 45
     - 38
   * - supply_split
     - the VLNA sweeps continued (12 of 16 points still step gmin at
       tt, so the tt run is no faster)
     - 18
     - 18
   * - model and yield (finger deck), finger
     - the VG sweeps continued, with reltol 1e-7 for the sweep; at
       fast_cold the model bench's finger deck took 56 s in CI and 1.3 s
       alone after, and the yield bench took 136 s in CI and 88 s alone
       after, with the same figures to the last digit printed
     - 39 (model)
     - 34 (model)
   * - psrr
     - the AC analysis keeps its own operating point
       (``keepopinfo``), so the bench solves none before it
     - 9.5
     - 8.8
   * - lna, loop, noise, mismatch, model
     - no operating point before the first analysis, which solves its own
     - one operating point less a run
     -

A failed point solved again
   With the dip detector of section 10.5 in the hold, sample 13 of the
   dnl bench at slow found no operating point at CUR = 5 and 7: dynamic
   gmin, true gmin and source stepping all failed, and the transient
   operating point that ngspice falls back to left RF_BIAS 57 to 60 mV
   from VG, which the bench's test caught. Taking out the detector's
   2 pF capacitor, which carries nothing at DC, let the same sample
   converge, so the failure follows the gmin path and not a node. The
   lna, dnl, mismatch and model decks, and the noise bench from its
   analysis's own operating point, now solve a point whose RF_BIAS
   stands more than 10 uV from VG once more with gminfactor 3 in place
   of 10, and the bench's tests then judge the second solution. On that
   sample both codes then converged, with the DNL at 0.0226875 LSB as
   before the detector. A transient operating point of 100 or 300 us
   (``optran``) was tried as the fallback instead: it left I_REF 0.2% off
   and a tie carrying 7 nA, so it is not a DC solution. The loop bench's
   AC passes still take their operating point without such a test,
   apart from the tie currents.

9.3 Tried and dropped
---------------------

Nodesets from a seed point
   Every node's voltage from a solved point, given back as nodesets,
   converges in 7 iterations at the same codes and in 18 to 63 at tt at
   every current code and the widths just below the seed (from WIDTH 15,
   CUR 7, all of WIDTH 9 to 15), but fails where a bit turns on. ngspice
   clears each nodeset row against all 4058 matrix nodes on every
   fixed-point iteration, which costs about 0.17 s an operating point
   however few the iterations. The lna, loop and noise benches were run
   with one seed a width band, the circuit loaded once more for each with
   the seed's nodesets (about 0.6 GB a loaded circuit). At tt they took
   57, 204 and 119 s against 76, 271 and 176 s, but at fast_cold even a
   step of CUR 7 to 6 or of one width unit fails direct Newton, at the
   window's edge detector (STB, EDGE) and at the CAS lines, and the lna
   bench took 197 s against 106 and the loop bench 477 s against 377. The
   seeds were dropped.

A continued sweep in the dnl bench
   One DC sweep of the current code, continued from point to point with
   reltol 1e-5, took the dnl bench from 10.3 to 7.3 s at tt. In the
   clean-clone CI run of 16d5c9c two of its 100 runs (slow, samples 8 and
   16) found no operating point at CUR = 1: the continued point
   failed, and gmin stepping, which converges there at the default
   reltol, failed at 1e-5, so the point fell back to a transient one and
   the bench's RF_BIAS test stopped the run (RF_BIAS 143 mV off VG). The
   dnl bench went back to one operating point a code. The other sweeping
   decks passed at every corner and sample in that run.

Continuing across code steps
   With the compatibility mode left, per-width sweeps of the current code
   in the lna bench fell back to gmin stepping at 86 of 128 points (80
   sweeping down), and a single sweep of all 128 codes in Gray order with
   smooth bit ramps at 96. Neither was faster than 128 operating points.

A quasi-static transient
   Codes held for 100 s with 10 s edges and the circuit read at the end
   of each hold gave the same currents, but took 570 iterations a code,
   as many as gmin stepping.

Solver options
   gmin factors of 3 to 100, itl2 of 10 to 200, spice3-style gmin steps
   and node damping gave 516 to 958 iterations against 569.

A continued sweep in the dnl bench, with a fallback
   The dnl bench's current-code sweep was tried once more, each code
   that failed the bench's tests solved again alone at the default
   reltol. At slow, 4 of 20 samples fell back at one code each, and
   every sample gave a DNL. At tt two samples took 16.7 s of CPU against
   17.4 s for one operating point a code, because most continued code
   steps still fall back to gmin stepping inside the sweep, and the DNL
   moved by up to 0.19% of its value (reltol 1e-5). It was not kept.

Tolerance of a continued point
   On the model bench's finger deck at fast_cold a continued sweep at
   reltol 1e-5 left the larger currents (VG above 1 V) up to 1e-5 of
   their value off a fresh operating point; vntol 1e-9 and abstol 1e-15
   changed nothing, and reltol 1e-7 brought them within 2e-7, as close as
   two fresh solutions at 1e-3 and 1e-5 agree. The finger decks use 1e-7.
   The decks of section 9.2 that sweep the whole circuit keep 1e-5,
   because gmin stepping fails under a tighter one.

KLU in the transient benches
   The function bench at tt took 83 s with KLU against 109 s with Sparse,
   with the same number of time points, but settle_us moved from 1.7 to
   2.95 us and error_pct from 1.44667 to 1.49138%: the two solvers round
   differently, the step sequence follows, and the settling time is read
   where a decaying error last crosses 3%. The transient decks stay on
   Sparse.

Source stepping
   With gmin stepping off (gminsteps 0) the operating point at WIDTH 15,
   CUR 7, tt came from source stepping, 3300 iterations, at 1.594 mA
   against 2.162 mA: the whole circuit has more than one operating point
   along that path. gmin stepping stays first.

Where gmin stepping spends its iterations
   Solving at a fixed gshunt from scratch (WIDTH 15, CUR 7, tt) took 100
   iterations down to 1 uS, 125 down to 0.7 uS, 312 at 0.65 uS and 444 at
   0.5 uS, and 569 down to the default gmin. Between 0.7 and 0.65 uS the
   OTA's load mirror (NDIODE) turns on and VG rises from 0.34 to 0.70 V,
   so most of the iterations go to the replica loop taking hold, as
   section 9.1 found with stubs.

Nodesets on a few nodes
   Nodesets at the tt solution on the OTA's NDIODE and NREF, with or
   without VG, X, IREF and VBP, left direct Newton failing at every code
   (the operating points took 670 to 710 iterations). The 68 nodes of the
   OTA and of the reference, without the code-dependent VG, X and
   RF_BIAS, let it converge in 39 to 53 iterations at three of five codes,
   but each fixed-point iteration then cost about 10 ms against 0.7 ms,
   because ngspice clears each nodeset's row against every node, and
   the other codes fell back to gmin stepping.

Continuation at the fast corners
   At fast, 27 C, the trim bench's 32-code sweep fell back to gmin
   stepping at all 31 continued points, at reltol 1e-5, 1e-4 and 1e-3 and
   with itl2 200, where tt falls back at 6. A sweep of a source that
   drives nothing fell back at 2 of 10 points. Holding the OTA's twelve
   analog nodes at their solved voltages through 1 ohm each brought the
   code sweep to 4 fallbacks; holding its logic nodes, the window's, the
   hold's, the mux's, the distribution's or any one OTA node did not (CG
   alone gave 19, SLOW alone 14). The closed replica loop at that corner
   is what stops Newton from continuing, as it is what makes gmin
   stepping slow. No hold was kept, since the code sweep must see the
   loop as built.

A second circuit for the repeated operating point
   In the loop bench both injections of a code solve the same operating
   point. A second copy of the circuit, loaded beside the first with the
   272 bench-top nodes held through 1e12 H inductors at the first
   injection's solution, solved it in 7 iterations with Sparse, but its
   AC pass then took 0.43 s on Sparse against about 0.19 s on KLU, which
   cannot be used with the holds (above). The current injection took
   0.58 s against about 0.8 s: about a tenth of the loop bench, for a
   second loaded circuit and 816 more equations. It was not kept.

Device bypass
   ``bypass=1`` took the operating point at WIDTH 15, CUR 7, tt from 634
   to 1126 iterations, and the LNA current moved by 1.3e-7 of its value.

Direct Newton with more iterations
   Without gmin stepping first, direct Newton did not converge within
   300 or 1000 iterations (itl1) with Sparse or KLU at that point, and
   gmin stepping then took its usual count.

Code steps in a sweep
   A sweep of CUR 1 to 7 at WIDTH 15, 0 and 7, the bits driven from one
   swept source, stepped gmin at 17 of 21 points with KLU and with Sparse
   (three of them the first three points of each sweep). With each code
   repeated on three points it stepped gmin at 6 of 21 points but took
   4806 iterations against 3577 for the seven codes at WIDTH 15 alone.
   One bit ramped in steps of 0.6 V (CUR 6 to 7 at WIDTH 15) continued
   in 18 to 22 iterations at tt, fast, fast_cold and slow_hot, but a
   single sweep through the noise bench's 112 codes (CUR up and down in
   turn at each width, every changing bit ramped over three points a
   code) stepped gmin at 133 of 334 points and took 94,120 iterations,
   and over six points a code at 103 of 667 points and 85,697
   iterations, against about 67,000 for 112 operating points from
   scratch. Where several bits turn at once, or a ramp ends and another
   begins, the sweep's linear predictor overshoots. The same sweep with
   311 nodes held off through 1e18 ohm (for the noise passes to hold
   them after it) had solved 8 points in 20 minutes and was stopped.

9.4 Where the time stays
------------------------

The clean-clone CI run of 5d6a69a (empty HOME, eight cores) was green in
20 min 10 s, against 32 min 26 s for 80e3cb1. Its run folders' file
times (last file written less first, a run folder each) sum to 7,645 s
for the whole circuit and 421 s for the drawn reference, 8,066 s in all
against 11,770 s, still above the 4,500 s target. The largest benches
were loop 1,638 s, noise 1,011, dnl 756, function 707, trim 697, lna
507, yield 483 and startup 457. Of its 331 values, 329 equal those of a
run of 80e3cb1 on the same machine to the last digit printed. The model
row at slow_hot moved from 0.0419018 to 0.0419049% and one pad_mismatch
sample from 0.0873878 to 0.087389%, both by less than 1e-4 of the value.
The run of bf0e090, with the trim sweep's reltol kept to the sweep and
the plots redrawn, took 19 min 46 s and 7,861 s summed (7,452 s and
409 s), with the same 331 values.

The clean-clone CI run of 59aeec7, with the work of section 10, was
green in 26 min 37 s on eight cores, its benches summing to 10,666 s for
the whole circuit and 557 s for the drawn reference. The machine was
slower that day: the same five operating points of the lna deck took
5.0 to 5.8 s idle against 3.9 s earlier in the day, and the benches
whose decks did not change (trim, trimmed, testmode and the drawn
reference's trim) took 1.33 to 1.44 times as long as in the run of
bf0e090. The model and yield benches, whose finger decks now continue
their sweeps, took 0.98 and 0.99 times as long; the new window bench
took 399 s and the loop bench, with its two new probes, 1.51 times as
long. Scaled by 1.35, the run would have taken about 19.7 minutes and
8,300 s; as measured it misses both targets. Running the drawn
reference's configuration beside the whole circuit's was tried in the
clean-clone run of 401679c: it took 27 min 38 s, the two runs sharing
the eight cores, and it was not kept.

The last clean-clone CI run, of fa7762e, was green in 29 min 6 s, its
benches summing to 11,433 s for the whole circuit and 530 s for the
drawn reference (11,963 s). Its only change of figures against the run
of 59aeec7 is the window bench's. The machine's speed wandered from run
to run that day: the testmode bench, whose deck and circuit did not
change between the two runs, took 360 s in one and 550 s in the other,
and noise 1,227 s and 1,538 s. Both targets are missed as measured.

The benches that solve one operating point a code (lna, loop, noise,
mismatch, model) and the transient benches (function, startup, testmode)
keep their run time. The loop bench solves two operating points a code,
one for each AC injection, because ngspice solves one for every AC
analysis of a nonlinear circuit (``noopac`` applies only to linear ones),
and that is most of its time. The remaining lever is the operating point
itself, where most iterations go to the replica loop closing during gmin
stepping.

10 The window, the hold and the pad buffer proven
=================================================

The review of the signed-off circuit (design review, section 7, W1 to
W7) asked for the stability of the follower and of the pad buffer, the
window under mismatch, a brown-out case and smaller repairs. The figures
below come from runs of single benches at one corner on the schematic
with the extracted reference (``signoff sim ... -j 1``, or ``-j 4`` for
the 20 samples of the window bench), unless a section names the CI run.

10.1 Stability of the follower and the pad buffer
-------------------------------------------------

The follower's feedback gate (RF_SENSE of espyn_settle) and the pad
buffer's (PAD_SENSE of espyn_mux) are ports of their own, joined to
RF_BIAS and PAD in espyn_top, as the OTA's SENSE is joined to X. The
bench top hangs each from its node through a 0 V source, and the loop
bench breaks each loop there with the same Tian probe as the replica
loop: the follower with the window held open at WIDTH 0 and 15, CUR 1
and 7, the buffer in TEST = 10 at the same codes with the pad at 10
Mohm and 100 pF (the datasheet's largest load) and bare. Each probe
costs two AC analyses a code, twelve a corner in all. At tt the
follower's margin was 85.1 to 87.7 degrees and the buffer's 90.0 with
the tester's load and 83.6 on a bare pad, where its own 1.2 pF output
capacitor is the load. In the clean-clone CI run of 59aeec7 the
follower kept 82.6 (fast) to 88.3 degrees (slow) and the buffer 82.5
(slow_hot) to 84.5 degrees (fast_cold), the bare pad setting the
buffer's worst case at every corner. The loop bench's test cases build the same
two-pole loop on the follower's and the buffer's probe points, where the
probe sources carry the driven node on plus, and check the margin
against its closed form for each.

Two decks outside the bench top, the model bench's bias deck and the
yield bench's distribution deck, place espyn_mux themselves; the new
port left their instances one node short and ngspice stopped on them.
They now join PAD_SENSE to PAD as the top does.

10.2 The window under mismatch
------------------------------

The window bench runs the steps that settle slowest at tt (WIDTH 0 to
15 at CUR 7) and the two that end at WIDTH 15, CUR 1, where the LNA
moves about 3% a mV of RF_BIAS, on 20 fixed-seed samples at tt. It
prints each step's settling time, the time the window stays open, the
LNA error and RF_BIAS less VG when it closes. With the follower as built
(pair W = 20 um, L = 0.5 um, mirrors at L = 1 um, tail 6 uA) the
settling spread over 1.39 to 6.24 us, 5 of 20 samples over 5 us, with
0.84 to 6.47 mV between RF_BIAS and VG at the close (holds of 12 us
after a start-up of 30 us, in the clean-clone CI run of 59aeec7; with
holds of 15 us, 1.34 to 6.7 us and 7 over 5 us). With the start-up cut
to 20 us the CI run of fa7762e gave 1.38 to 6.23 us, 5 over 5 us, and
0.81 to 6.42 mV.

A faster measure served the sizing: the follower's DC offset with the
window held open at WIDTH 15, CUR 1 over the same 20 samples. As built
it was 3.26 mV at one sigma (mean 0.46 mV). A pair of four times the
area alone gave 2.80 mV and mirrors of four times the area alone 2.34
mV, so the mirrors (the pair's loads and both output mirrors) carry
about 2.6 mV of it and the pair about 1.9 mV. The attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma (mV)
     - Window bench (us)
     - Code steps
   * - 1: pair W = 80, L = 1; mirrors L = 4
     - 0.91
     - not run
     - step_peak 1.51 to 1.70 at four corners (limit 1.25), settle_us
       3.0 to 4.3: the mirror poles fell below the follower's unity gain
   * - 2: pair W = 40, L = 1; mirrors L = 2
     - 1.59
     - 1.31 to 5.25 (one sample over 5 us); 1.4 to 4.93 with holds of
       15 us in place of 12
     - step_peak 1.107 (tt), 1.110 (fast)
   * - 3: pair W = 40, L = 1; mirrors L = 3
     - 1.28
     - 1.36 to 4.79
     - step_peak 1.179 (tt), 1.210 (slow), 1.229 (fast), 1.240
       (slow_hot), 1.199 (fast_cold)
   * - 4: as 3, with the tail at 12 uA and the slew detect's stacks of
       two units
     - 1.23 (mean -0.15)
     - 1.3 to 4.7
     - step_peak 1.094 (slow_hot), 1.161 (fast), 1.169 (tt), 1.178
       (fast_cold), 1.213 (slow, the wake-up from CUR 0 to 7 at WIDTH
       0); ramp_peak 1.151 at slow against 1.011

The loop bench's follower probe (section 10.1) then ruled out both
attempts that met 5 us: at slow_hot, WIDTH 0, CUR 1 the follower's
margin was 53.2 degrees with attempt 3 and 40.1 with attempt 4, against
83.0 as built, and the replica loop's margin with the window open fell
from 70.0 to 66.7 and 62.7 degrees. The mirrors' poles sit close to the
follower's unity gain, which C_D and eight times the pair's gm set; a
longer mirror lowers them, and a larger tail raises the unity gain with
them. The follower stays as built, and settle_mismatch_us stands as a
stretch row, missed, in signoff/pending (settle_mismatch), with these
four attempts. What is left to try is an offset null while the window
is open, or a first stage whose gain divides the mirrors' mismatch.

The window bench's settling figure also depends on how long its holds
are, because the final value is the mean of the hold's last 2 us and
R_ISO with C_D is still removing the hand-over step then: attempt 2
gave 4.93 us with holds of 15 us and 5.25 us with holds of 12 us, as
the function bench uses. The bench keeps 12 us.

10.3 Tie currents
-----------------

The operating-point benches tie the window and the hold-over timer
through 1 ohm (section 8.7). Each now reads the current in both ties
at every operating point, sweep point or AC operating point
(``keepopinfo`` in the loop and noise benches) and stops when either
passes 1 nA, so that a window or timer driven at DC is not hidden. The
tie on WIN itself carried the off leakage of WIN's driver: 0.42 nA at
27 C and 9.3 nA at 85 C in the gm bench, which would have stopped every
hot run with no fault present. The tie moved to WINB, the input of
WIN's driver, held at VDD, so WIN's own driver holds it low and the tie
carries only what the window logic drives into WINB: 0.002 to 0.009 nA
at tt and slow_hot, with the same figures as before in the gm and pad
benches. A window stuck open would pull WINB low through the window's
NAND and put tens of microamperes into the tie. The loop bench's test
cases draw known currents through both ties in both orders, and one of
2 nA stops the run.

10.4 Smaller repairs
--------------------

Supply row
   The supply bench steps TEST through 01, 10 with the pad held, 10
   with the pad let go, 11 and 00, 20 us each after the start-up, and
   the row takes the largest: TEST = 10 at 139.7 uA against 112.9 uA at
   01 (tt), the pad buffer's draw. The row's words in the locked file
   still say "maximum codes"; the datasheet says which TEST code sets it.

Dips by direction
   The function bench prints the dip apart for the edges that raise the
   width code and those that lower it. At tt the deepest is WIDTH 0 to
   15 at CUR 7 (0.063, before the follower change), the width rising:
   the follower sets the lower bias before the new units' cascode lines
   rise, so the old units alone carry it. WIDTH 15 to 0 dips to 0.19,
   and 7 to 8 or 8 to 7 at CUR 4, which turn some bits on and others
   off, to 0.11. The datasheet gave the deep dip to the step down and
   now says this.

VLNA step
   The split-supply bench steps VLNA from VDD - 100 mV to VDD + 50 mV in
   1 us at WIDTH 15, CUR 7 and prints the settling within 3% as a
   stretch row: 4.1 us at tt. No code edge opens the window, so R_ISO
   and C_D carry the LNA's step alone.

Comments
   The window timers' sources give about 0.125 uA (W = 4 on the
   distribution's W = 64 unit of 2 uA), not 0.2; WIN falls as soon as
   either timer charges past its threshold (section 8.2 said both); the
   replica's latch set delay WDk is about 40 ns. espyn_hold's VBPC port,
   which nothing used, is gone, and its comment says that it senses
   I_REF alone.

Matrix order and the transient figures
   The two 0 V probe sources in the bench top add two branch equations.
   With nothing else changed, the function bench's error_pct at tt went
   from 1.44667 to 1.41030% and its off current from 0.0038 to 0.0009 uA:
   the transient's step sequence follows the matrix, and the error is
   the LNA current averaged over 2 us with the coils' numerical ringing
   in it. settle_us, step_peak and step_dip kept their printed digits
   at tt. In the clean-clone CI run of 59aeec7, against that of
   bf0e090, settle_us at fast went from 3.05 to 1.43 us and at slow
   from 1.93 to 2.07 us, the second step_peak figure at slow from 1.039
   to 1.012 and function at fast from 2.082 to 2.059%, with no circuit
   change: the settling time is read where a decaying, ringing error
   last leaves 3%, so it moves by whole ringing periods with the step
   sequence.

10.5 Brown-out
--------------

The hold first sensed I_REF alone, and a dip of VDD and VLNA to 1.3 or
1.4 V left I_REF above its 1 uA trip (design review, W1). The brownout
bench dips both supplies, with the code pins on them, to 1.4, 1.3, 1.2
and 0.9 V for 10 us with 1 us edges at WIDTH 15, CUR 7. It prints the
largest LNA current from each dip's start to 50 us after its return
against the programmed value, and the settling within 3% from the start
of the return edge. Run at tt and fast_cold on the circuit of fa7762e,
it peaked at 1.310, 1.365 and 1.233 at tt and 1.590, 1.609 and 1.165 at
fast_cold for the dips to 1.4, 1.3 and 1.2 V, settling in 7.6 to 12.6
us. The dip to 0.9 V fired the hold and peaked at 1.06 to 1.08.

An idealised detector in the bench, forcing HOLD high while VDD was
under 1.5 V, brought every dip to the hold's path and met both limits
(peaks of 1.07 to 1.12, settling in 1.5 to 3.8 us). A transistor trip
at a fixed level between 1.4 V and the 1.62 V supply end would need a
reference voltage: a divider against a threshold moves by about 0.4 V
over process and temperature, and I_REF times a resistor by about 0.3
V. The dip detector in espyn_hold therefore compares VDD with its own
recent peak. PEAK (2 pF) follows VDD up through a diode-connected pfet
and down only by a 5 nA bleed. A pfet of 128 units of that diode, at
the same source-gate drop, outweighs a 40 nA sink sixteen times, so its
drain falls and re-arms the hold once VDD has fallen about 100 mV below
PEAK (n kT/q ln 16 in weak inversion) faster than the bleed can follow,
about 3 mV/us. The hold's own hysteresis switch stays on
the I_REF trip alone, so a dip does not move that trip. Both sinks hang
from the reference, so with I_REF gone the detector stays quiet and the
I_REF trip holds. A slow fall or a rising supply never trips it; a step
down deeper than 100 mV that stays holds the lines until PEAK has bled
down to the new supply, up to about 100 us for a step from 1.98 to 1.62
V. The cell draws about 2.6 uA more (supply row 142.3 against 139.7 uA
at tt).

The first cut bled PEAK at 20 nA with 32 units against the sink: at
slow_hot the dip to 1.4 V, 0.22 V deep, released the hold after 5.45 us,
inside the dip, and the loop settled 4.76 us after the return with the
window shut. A bleed of 5 nA and 128 units hold it for the whole dip
at every corner. Runs of single benches at each corner (``signoff sim
... brownout``, schematic with the extracted reference) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak
     - Settling (us)
     - Hold (us), dips to 1.4, 1.3, 1.2 V
   * - tt
     - 1.106
     - 2.55
     - 10.1, 10.1, 10.1
   * - slow
     - 1.071
     - 3.92
     - 8.9, 9.1, 7.7
   * - fast
     - 1.152
     - 2.10
     - 10.5, 10.6, 10.6
   * - slow_hot
     - 1.119
     - 2.09
     - 9.5, 10.1, 10.2
   * - fast_cold
     - 1.099
     - 3.35
     - 10.0, 9.9, 9.4

The start-up rows (both ramps, every corner), the function, supply and
test-mode rows at tt were run again with the detector in and held:
ramp_peak 1.122 at fast_cold against 1.126, settle_us 1.69 against 1.7
us at tt.

10.6 Wake-ups at the process splits
-----------------------------------

The function bench was run once outside CI at the process splits sf and
fs, at 1.62 and 1.98 V and at -40 and 85 C, with the resistors and
capacitors high, on the schematic with the extracted reference (a
configuration of those eight corners written for the run and not kept;
``signoff sim`` with eight cores, on fa7762e's circuit). settle_us came
out at 4.59 us (sf, 1.62 V, -40 C), 2.94 (sf, 1.62 V, 85 C), 3.11 (sf,
1.98 V, -40 C), 6.28 (sf, 1.98 V, 85 C), 2.34 (fs, 1.62 V, -40 C),
1.89 (fs, 1.62 V, 85 C), 6.42 (fs, 1.98 V, -40 C) and 4.19 us (fs,
1.98 V, 85 C), so two of the eight miss 5 us. Both misses are the
wake-up from CUR 0 to 4 at WIDTH 7 (600 us into the run); at sf, 1.98 V,
85 C the step from CUR 7 to 1 at WIDTH 15 also takes 5.75 us. step_peak
stayed at or under 1.158 (sf, 1.62 V, -40 C). The follower is as built,
so its offset and turn-off, which the review found to leave RF_BIAS 2.2
to 2.5 mV below VG at the hand-over, still set these; they stand in
signoff/pending (review_w7).

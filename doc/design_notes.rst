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
   distribution cell (unit W = 32, L = 2, cascode W = 16, L = 0.5).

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
   8 mV off VXREF and RF_BIAS 18 to 22 mV behind VG. Both benches now make the lna bench's tests and
   also require RF_BIAS within 10 uV of VG, where a converged point
   gives under 1e-11 V. Any failed point leaves the figure unprinted
   and ends the run with an error. The forced case was run once through
   ``signoff sim`` at tt for each bench, and both rows then read as not
   measured.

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
for the smallest replica gm (one unit at 0.3 mA). The loop error budget
of 0.1% needs at least 60 dB, so the loop gain is not a limit.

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
described in section 1.4 and was mended. None of the crossings is kept
as a CI row yet.

==================================
Espyn design review
==================================

1 Findings
==========

The plan was reviewed against the specification before design work, and
each finding below came with a concrete failing case. The table gives the case, its severity, the fix
taken into the design and the bench or test that covers it. No limit of
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's corner threshold shift depends on each instance's own W
       and L, so a replica finger (1 um x 0.15 um) and an LNA unit drawn
       as one wide device shift by 35 mV and 21 mV at ss. The LNA
       current is then 13% high at the slow corner and 10 to 29% low at
       the fast corner.
     - blocking
     - Every ratioed device (replica fingers, the 1:4 pair, trim units,
       distribution cells) is a repeated instance of one unit. The bench
       LNA unit is the replica finger with m = 50 and mult = 50.
     - finger bench (project row finger_error) at tt, slow and fast, and
       the lna bench at every corner
   * - R2
     - The Ls coil's 1.2 ohm lifts the LNA sources by 2.5 mV at WIDTH = 15
       and CUR = 7 while the replica sources sit on VSS, so the LNA
       current is 4.3 to 4.8% low at every corner.
     - blocking
     - The replica sources join through R_REP = 60 ohm (50 x 1.2 ohm)
       to VSS.
     - lna bench at WIDTH = 15, CUR = 7 at every corner (lna_bias),
       finger bench
   * - R3
     - A strong-inversion reference goes as 1/R^2 and spreads 1.78 to 1
       over the res_high_po corners, more than a 5-bit trim with steps of
       at most 2% can span.
     - blocking
     - The core pair runs in weak inversion (I = n UT ln 4 / R), and the
       trim law is re-centred (N0 near 47, D near 62).
     - trim bench at the three corners (ref_trimmed, trim_step, with the
       untrimmed current printed)
   * - R4
     - Settling through R_ISO was counted on voltage. 1% of LNA current
       is 0.3 to 0.4 mV on RF_BIAS, about 7.5 time constants, so 300 kohm
       misses the 50 us start-up and 200 kohm misses 20 us code holds.
     - serious
     - R_ISO = 100 kohm, and every code is held 40 us in the function
       bench.
     - startup bench at ramps of 1 us and 1 ms, function bench at every
       corner
   * - R5
     - With TEST = 10 the pad sat on VG. Pad capacitance moves the loop's
       second pole to a few MHz, and a step from 01 to 10 with the pad
       held at 0.9 V pulls VG to 0.9 V, so the LNA draws over 10 mA.
     - serious
     - A 100 kohm res_high_po in series between VG and the RF_BIAS
       transmission gate.
     - loop bench with TEST = 10 and 100 pF with 10 Mohm on the pad,
       function bench step from 01 to 10 with the pad at 0.9 V
   * - R6
     - Opening the loop at VG leaves VG, Cc, X, the follower and the OTA
       as a closed positive loop, so the opened network is unstable and
       the phase margin reads anything.
     - serious
     - espyn_ota takes the follower gate as a separate SENSE input,
       espyn_top ties it to X, and the probe sits between X and SENSE.
     - loop bench, which prints the low-frequency loop gain beside
       pm_deg, and the connection test of the bench top against
       espyn_top
   * - R7
     - The production trim reads the pad copy, so the copy's error adds
       to the trim's quantization and can put the trimmed reference
       2.45% off.
     - serious
     - The copy error is budgeted at 0.8% at every corner, and the trim
       bench trims from the simulated pad reading.
     - pad bench over all 32 trim codes, trim bench

2 Second review
===============

A second reading of the plan and the specification raised the two cases
below. Both held for the plan and are now part of the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If the reference stays in its zero-current state after a slow
       supply ramp, the LNA carries the same leakage 50 us after the
       ramp as at the end of the run, so a settling figure that compares
       the two reads near zero and a dead chip passes.
     - serious
     - The start-up bench also compares the final LNA current with the
       value programmed from the operating-point IREF, and stops with an
       error when the operating point has no reference current or the
       LNA never turns on.
     - startup bench, project row startup_final (3% at most, both ramps,
       every corner)
   * - S2
     - A poly R_REP moves 14% at its corner while the metal coil moves
       0.39%/K. At -40 C the coil's 1.2 ohm falls to about 0.89 ohm
       (44 ohm in replica terms) against 68 ohm of high-corner poly,
       about 1.8% of LNA current, and a bench coil of fixed 1.2 ohm hides
       it.
     - serious
     - R_REP is the kit's metal 1 resistor and the bench coils are the
       kit's metal 5 resistors, both with their temperature coefficients
       and metal corners.
     - finger bench and lna bench at the slow and fast corners

3 Review of the first circuit
=============================

The first circuit on transistors was reviewed against the specification
once every binding row held at tt, slow and fast on the schematic. Each
case below was measured on that circuit with fixed seeds, and the table
gives the fix taken and the run or row that now covers it. At the same
time the corners grew from three to five (slow_hot and fast_cold), so
every row is now held at the worst crossings of transistors against
passives and temperature.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - On a width step from 0 to 15 (CUR 7 to 1) the CAS lines enabled 16
       LNA units within 10 ns while RF_BIAS still held the one-unit gate
       voltage behind R_ISO and C_D, so the LNA drew 30.7 mA, 14.6 times
       its largest programmed current, and stayed above 2.6 mA for 3 us.
     - serious
     - The replica's own cascodes follow the width bits at once, while
       the LNA's lines turn off at once and turn on only after an RC
       delay of the same resistor and capacitor types as R_ISO and C_D,
       with a weak pull-up that spreads the turn-on over 0.35 us.
     - function bench, figure step_peak (peak LNA current in each hold
       against the larger programmed value), project row step_peak (at
       most 1.25, every corner); 14.52 before the fix at tt
   * - M2
     - One replica finger against one LNA unit over 50 has a sigma of
       12% at 2.1 mA a unit and 39% at 18.75 uA a unit, and the worst
       width code of a die was 17.5 to 89% off over 16 samples. The LNA
       unit averages 50 fingers, the replica does not.
     - serious, no limit of the specification
     - The floor was worked out from Pelgrom's law and the measured
       gm/ID, and the levers that keep a 1:50 replica of the same finger
       were weighed in the design notes (section 6.3). None pays within
       the supply limit, so the replica is unchanged and its spread is
       recorded.
     - mismatch bench, stretch rows mismatch_w0_c1, mismatch_w0_c7,
       mismatch_w15_c1 and mismatch_w15_c7 (sigma of 20 samples at tt)
   * - M3
     - The production trim reads the pad copy, so the copy's mismatch
       (sigma 0.79% at tt) adds to up to half a trim step (0.92%), and a
       die 1.4 sigma out already leaves the 2% of the trimmed reference.
     - serious
     - Every distribution and OTA bias unit grows from W = 32, L = 2 to
       W = 64, L = 4 at the same current, so the ratios stay counts of
       one unit and the copy sigma halves (0.35% over 20 samples at tt).
       The options weighed are in the design notes (section 1.2).
     - project rows ref_trimmed_mismatch (trim bench, 9.8 to 10.2 uA at
       1.62 and 1.98 V) and pad_mismatch (pad bench, at most 1.5%),
       each with 20 fixed-seed samples at tt
   * - M4
     - The dnl and pad benches counted an operating point that fell
       back to a transient one like any other.
     - minor
     - Every point must make a new operating point with a live
       reference, X within 50 mV of VXREF and RF_BIAS within 10 uV of
       VG, which a transient fallback misses by millivolts. A failed
       point leaves the figure unprinted and fails the run. The lna and
       mismatch benches make the same test.
     - dnl and pad benches, with the fallback forced once by solver
       options in a copy of each deck (design notes, section 1.6)
   * - M5
     - The loop gain at 1 kHz is 47.8 dB at fs, 1.62 V, 85 C, against
       the 60 dB that the design notes once set for a 0.1% loop error.
     - minor
     - No change. The loop sets the replica current exactly at DC, so
       its finite gain only moves X off VXREF (at most 21 mV at that
       crossing), which reaches the LNA current through the replica's
       drain conductance as about 0.1%. The design notes (section 3)
       give the runs.
     - lna bench run outside CI at fs, 1.62 V, 85 C and ff, 1.62 V,
       85 C with X printed (1.67% and 2.33% against 3%), and the lna
       row at every corner

4 Review of the model, trim and yield
=====================================

The model, the production trim and the yield bench were read against
the specification and the circuit once the model row held at tt. The
cases below were each shown by a run, and the table gives the fix or
the reason for none, and the run that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A model built from one replica finger and one LNA unit misses the
       body effect of the 2.6 mV that R_REP and R_LS lift the sources by
       at WIDTH 15 and CUR 7. It read 0.93% against the transistors at
       tt, inside the 1% of its row only by chance of the corner.
     - serious
     - A bare finger swept at two source voltages gives the body
       coefficient, and the model carries it on both sides.
     - model bench at every corner (row model), 0.045% at tt after the
       fix
   * - Y2
     - The mismatch sigmas of the yield were first taken from a netlist
       saved before the distribution units grew to W = 64, L = 4, and
       gave a copy sigma of 0.84% against 0.42% on the current one.
     - serious
     - espyn/sigmas.py runs inside the yield bench on the netlist that
       signoff gives the run, and the bench prints the sigmas it used.
     - yield bench (sigma_copy_pct and the other sigma figures) at every
       corner
   * - Y3
     - A die whose core current is one or two sigma off at slow or
       fast_cold needs a code beyond 31, so the production trim refuses
       it. The trim yield is 89 to 95% at those corners.
     - no limit of the specification
     - None. The design notes (section 7.3) give the cause and what a
       sixth trim bit or a larger core would give.
     - yield bench, stretch row trim_yield
   * - Y4
     - During the 1 ms supply ramp at tt the LNA draws a pulse of
       9.35 mA (4.3 times its programmed 2.16 mA) for about 30 us, near
       VDD = 0.93 V. The start-up rows judge the current only from the
       end of the ramp, so nothing holds it.
     - serious, no limit of the specification
     - Fixed later by the power-up hold (section 5, N3).
     - startup bench, project row ramp_peak
   * - Y5
     - The noise bench swept 1 to 5 MHz in steps of a tenth of a decade,
       which ends at 3.98 MHz, so 5 MHz was never judged.
     - minor
     - The sweep is linear, five points from 1 to 5 MHz. The noise
       falls with frequency over the band, so the worst point stays at
       1 MHz.
     - noise bench, stretch row noise

5 Review of the signed-off circuit
==================================

The circuit that ended SIGNOFF PASS on both configurations was run
between the rows, on the schematic, one bench at one corner at a time.
The table gives each case with its fix and the row or run that covers
it. N5 and N6 belong to the production margins and the drawn reference.
Their parts not yet built stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - WIDTH 0 to 15 at CUR 7 peaked at 1.73 times the settled LNA
       current at tt (1.94 at fast_cold), WIDTH 1 to 15 at CUR 1 at
       1.37 to 1.70. Width steps down dropped the LNA to 2.4 to 11% for
       2 to 6 us, every width step took 4.5 to 17.5 us to come within
       3%, and a wake-up from CUR 0 took 11.6 to 20.9 us. step_peak
       read 1.08 only because the bench's one large width step came
       with CUR 7 to 1.
     - serious
     - A settling window opens on every WIDTH and CUR edge and on the
       release of the power-up hold. During it a class-AB follower of
       VG, whose input is a gate, drives RF_BIAS with up to 48 uA, and
       the LNA's new CAS lines turn on only after the window closes
       (design notes, section 8.2).
     - function bench with the fixed-current width steps and wake-ups
       (step_peak, project rows settle_us and step_dip), loop bench
       with the window held open (loop_pm)
   * - N2
     - In TEST = 10 the pad held at 1.8 V through 1 kohm took the LNA
       from 2.16 to 61.9 mA for as long as the mode was held (tt, WIDTH
       15, CUR 7). At 0 V the LNA fell by 80 to 91%, and a floating pad
       left at 1.73 V gave +123% for 17 us. The 100 kohm in series
       passed 6 to 11 uA, more than the OTA can source or sink.
     - serious
     - The series path is gone. A folded-cascode buffer, on only in
       TEST = 10 and biased by the copy leg, reads RF_BIAS on a gate
       and drives the pad (design notes, section 8.3).
     - testmode bench (project rows test_shift and rf_bias_read_mv),
       loop bench with TEST = 10 and 100 pF with 10 Mohm on the pad
   * - N3
     - A 1 ms ramp with the pad held at 0.9 V through 1 kohm put
       9.32 mA through the LNA at tt and 12.8 mA at fast_cold near VDD
       = 1.05 V, and a 10 ms ramp at fast_cold held it above 3 mA for
       286 us. The mux PMOS conducted from the pad into VG before TEST
       was decoded.
     - serious
     - The pad buffer of N2 removes the path, and espyn_hold keeps VG
       at VSS until the reference carries most of its current (design
       notes, section 8.4).
     - startup bench (project row ramp_peak, both ramps, pad held at
       0.9 V), a 10 ms ramp at fast_cold run once outside CI (design
       notes, section 8.4)
   * - N4
     - With VDD 100 mV above the LNA's own supply, the LNA current moved
       by -5.9% at WIDTH 0, CUR 1 and by -0.7% at WIDTH 15, CUR 7,
       because the replica's cascode gates and the CAS drivers sat on
       VDD.
     - serious
     - A VLNA pin for the replica's cascode gates, the CAS and CR
       drivers and the drain reference VXREF (design notes, section
       8.1).
     - supply_split bench (project row supply_split, VLNA from VDD -
       100 mV to VDD + 50 mV)
   * - N5
     - The trim yield is 90.05% at fast_cold on 2000 model dies and 39
       of 42 on transistor dies. The trim tool gives a code from an
       incomplete log, and the mismatch figures are quoted more
       precisely than their 20 copies allow.
     - serious
     - The trim tool now walks the procedure over the log and refuses a
       log that lacks a reading it needs, naming the code to read next,
       or holds one it never asks for; ``--next`` gives the next code
       while a die is on the socket. The production yield is a project
       row, trim_yield_production (at least 99.7% at every corner),
       missed at four corners until the larger core is built. The
       mismatch figures, the trim step over samples and the transistor
       trim runs are not built yet.
     - tests/test_production_trim.py; signoff/pending
       (espyn:spec:trim_yield_production, trim_step_mismatch,
       review_n5)
   * - N6
     - In the drawn reference 15 of 17 tap pieces reach no rail, the
       rings are tied on one side, and the metal over the trim gates
       differs by group. DRC and LVS see none of it.
     - serious
     - Not built yet. It stands in signoff/pending.
     - signoff/pending (review_n6)

6 Review of the plan changes
============================

The changes to the plan for the code steps, the test modes, the
power-up, the LNA supply and the VGA channel were reviewed by reading.
The table gives each case and the row that covers it. P3 and the VGA
part of P4 belong to the VGA channel, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A switch across R_ISO puts C_D on the OTA output. At WIDTH 0,
       CUR 1 the margin falls to 53 deg at 3 kohm and to 16 to 21 deg
       near a short.
     - blocking
     - No switch across R_ISO. A follower of VG, whose input is a gate,
       drives RF_BIAS during the window, and R_ISO stays between VG and
       RF_BIAS in every state.
     - loop bench, third pass with the window held open at every width
       at CUR 1 and 7, the smallest and largest replica gm (loop_pm;
       CUR 2 to 6 not run with the window open)
   * - P2
     - A fixed 1 us window cannot move C_D with the OTA's 6 uA, so a
       0.7 to 1.0 V wake-up takes 2.3 to 4.3 us and the rest settles
       through R_ISO C_D.
     - serious
     - The follower slews up to 48 uA into C_D, the window stays open
       until RF_BIAS has come within about 9 mV of VG for 0.7 us, ends
       2 to 3 us after the edge at the latest, and the follower holds
       on 1.4 us longer while the new CAS lines rise.
     - function bench, WIDTH 0 to 15 at CUR 7 and CUR 0 to 7 at WIDTH
       0 (settle_us, step_peak)
   * - P3
     - A sixth trim bit and the VGA channel raise the supply at maximum
       codes to about 232 uA against 220 uA.
     - serious
     - Not built yet. It stands in signoff/pending.
     - signoff/pending (review_p3)
   * - P4
     - With the pad at 0.9 V and the VGA channel on, the TEST = 11 path
       would back-drive VGA_BIAS at power-up.
     - serious
     - One power-up hold for every bias line, and the pad buffer whose
       input is a gate. HOLD is a plain logic output, ready for the VGA
       channel.
     - startup bench (ramp_peak) for the LNA line; the VGA line is
       not built yet (signoff/pending, vga_channel)

7 Review of the signed-off circuit and its benches
==================================================

The signed-off circuit of commit 80e3cb1 was reviewed by simulation:
the earlier faults' cases, a supply dip, the window under mismatch, the
process splits at both temperature ends, and the benches' run time. The
table gives each case. W1, W3, W4 and W5 are built and covered by rows
or bench checks (design notes, section 10). The items still open stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - VDD and VLNA dipping to 1.4 V for 10 us at WIDTH 15, CUR 7 leave
       I_REF above the hold's trip, and the LNA peaks 1.309 times on the
       return at tt (1.587 at fast_cold).
     - serious
     - espyn_hold re-arms the hold when VDD falls about 100 mV below its
       own recent peak faster than about 3 mV/us, and releases it when
       VDD is back within about 100 mV of that peak, so the loop restarts
       through the settling window on the return. The brownout bench
       peaks at 1.07 to 1.15 and settles in 2.1 to 3.9 us at the five
       corners (design notes, section 10.5).
     - project rows brownout_peak (at most 1.25) and brownout_settle_us
       (at most 5 us), every corner
   * - W2
     - The follower leaves RF_BIAS 1.0 to 1.2 mV from VG when the window
       closes, and no bench runs the window with mismatch.
     - serious
     - The window bench runs the slowest steps on 20 samples at tt:
       1.38 to 6.23 us in the clean-clone CI run of fa7762e (schematic),
       5 samples over 5 us, with 3.3 mV of follower
       offset at one sigma. Four sizing attempts met 5 us only with the
       follower's margin under 55 degrees at slow_hot, so the follower
       stays as built (design notes, section 10.2).
     - stretch row settle_mismatch_us, missed; signoff/pending
       (settle_mismatch)
   * - W3
     - The follower and the pad buffer close loops of their own with no
       margin row.
     - serious
     - Their feedback gates are ports of their own (RF_SENSE, PAD_SENSE),
       joined at the top, and the loop bench breaks each with a Tian
       probe: the follower with the window held open, the buffer in
       TEST = 10 with the pad at 10 Mohm and 100 pF and bare.
     - project rows follower_pm and buffer_pm (at least 55 degrees, every
       corner)
   * - W4
     - A width step up dips to 0.059 to 0.066 of the programmed current
       for up to 2.3 us, and the datasheet gives the deep dip to the step
       down.
     - minor
     - The function bench prints the dip for each direction of the width
       code, and the datasheet gives the deep dip to the step up.
     - stretch rows step_dip_width_up and step_dip_width_down
   * - W5
     - The hold's VBPC port is unused, the ties' currents are not read,
       the supply row is taken at TEST = 01, and three comments disagree
       with their devices.
     - minor
     - VBPC is gone from espyn_hold, whose comment says that it senses
       I_REF alone. Every tied bench reads its ties' currents and stops
       above 1 nA; the window's tie moved from WIN to WINB, because WIN's
       tie carried its driver's leakage (9.3 nA at 85 C). The supply row
       is the largest over the TEST codes (TEST = 10). The VLNA step's
       settling is printed. The comments are corrected.
     - the tie check in each operating-point bench; the supply row; the
       stretch row vlna_step_settle
   * - W6
     - The clean-clone CI run of 80e3cb1 took 32 min 26 s on 8 cores,
       and its benches' run times summed to 11,770 s.
     - serious for CI
     - The causes are in design notes, section 9: the replica loop's own
       gain and the reference's start-up hold up Newton from scratch,
       and the simulator's HSPICE compatibility mode made every DC sweep
       point start from scratch. The sweeping decks now leave that mode
       and continue each point from the last, and the pad bench sweeps its
       trim code; the dnl bench, whose continued sweep failed at two slow
       samples, solves one operating point a code. Seeded starting points
       were tried and dropped.
     - the summed run time of each CI run, in the closing note; still
       above its 4,500 s target (signoff/pending, bench_time)
   * - W7
     - Wake-ups settle in 6.5 us at sf, 1.62 V, -40 C and 7.58 us at fs,
       1.98 V, -40 C, crossings outside the five corners.
     - serious
     - Not built: the follower is as built (W2). Run once outside CI at
       the eight splits of sf and fs, 1.62 and 1.98 V, -40 and 85 C,
       the wake-up from CUR 0 to 4 at WIDTH 7 misses 5 us at sf, 1.98 V,
       85 C (6.28 us) and fs, 1.98 V, -40 C (6.42 us) (design notes,
       section 10.6).
     - signoff/pending (review_w7)

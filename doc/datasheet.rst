==================================
Espyn datasheet
==================================

1 Description
=============

Espyn is a trimmed bias generator for the inductively degenerated
cascode LNA of a 2.4 GHz low-IF receiver, on SKY130 1.8 V devices. A
constant-gm beta multiplier makes a 10 uA reference, which is trimmed
once at 27 C by a 5-bit mirror. A 3-bit PMOS distribution mirror scales
the reference by the current code and feeds a 1:50 replica of the LNA,
whose input bank switches with the LNA's own width code. An OTA loop
moves the replica gate until the replica sinks the programmed current,
and that gate voltage reaches the LNA as RF_BIAS through R_ISO. The LNA
current therefore holds its programmed value

.. math::

   I_{LNA} = 50 \cdot 0.6 \cdot CUR \cdot I_{REF}

(0.3 mA per current code at 10 uA) while the width changes over 16
codes, so the receiver can trade noise against linearity for power.
Because the reference is constant-gm, I_REF and the LNA current rise
with temperature and the gm of an LNA unit stays nearly constant. A test
mux routes a copy of the reference, or RF_BIAS through a buffer whose
input is a gate, to a tester pad, where the production trim reads it.

2 Block diagram
===============

The figure below shows the seven leaf cells and their main signals.

::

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

3 Pins
======

The top cell espyn_top has the pins below. Codes are static CMOS levels
on the IP's own supply.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with the LNA
   * - VLNA
     - supply
     - the LNA's own supply at its cascode gates, VDD - 100 mV to
       VDD + 50 mV. It feeds the replica's cascode gates, the CAS
       drivers and VXREF (about 2 uA)
   * - TRIM4..TRIM0
     - in
     - reference trim code, 0 to 31, reset code 16
   * - WIDTH3..WIDTH0
     - in
     - LNA width, 1 + WIDTH units (1 to 16)
   * - CUR2..CUR0
     - in
     - LNA current, CUR x 0.3 mA, 0 turns the LNA off
   * - TEST1..TEST0
     - in
     - 00 and 11 pad isolated, 01 reference copy, 10 RF_BIAS through
       the pad buffer
   * - RF_BIAS
     - out
     - LNA gate bias, through the LNA's own bias resistor
   * - CAS3..CAS0
     - out
     - cascode gates of the LNA's switched units, VLNA on and VSS off
   * - PAD
     - inout
     - tester pad

4 Operating conditions
======================

Every figure of section 5 holds over the conditions below. The corners
are the five of the specification.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - LNA supply (VLNA)
     - VDD - 100 mV to VDD + 50 mV
   * - Temperature
     - -40 to 85 C
   * - Corners
     - tt (1.80 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high),
       fast (ff, 1.98 V, 85 C, res and cap low), slow_hot (ss, 1.62 V,
       85 C, res and cap low), fast_cold (ff, 1.98 V, -40 C, res and cap
       high)
   * - LNA load
     - 16-unit cascode LNA (lna_core), each unit 50 replica fingers,
       coils with their metal resistance, bias resistor and 20 pF C_D
   * - Pad in TEST = 01
     - held at 0.9 V through 1 kohm and 100 pF
   * - Production trim
     - 27 C +-2 C and 1.80 V +-10 mV

5 Electrical characteristics
============================

The table below gives every row of the specification with its limit and
the worst, typical (tt) and best figure over the five corners. It is
written by tools/tables.py from the values of one CI run: ``.ci/run``
on a clean clone of commit 56798d2 (24 December 2026). Its ``signoff
run`` gave SIGNOFF PASS on espyn_ref and SIGNOFF OPEN on espyn, whose
one failing row, trim_yield_production, stands on the pending list.
Against the run of fa7762e, the power-up hold now also re-arms on a
supply dip, which adds the brownout rows and about 2.6 uA to the
supply row, and trim_yield_production is new. The commits after it change only documents. The
reference espyn_ref is drawn and every bench simulates its extraction
(capacitance only). The other six cells are schematic with junction
areas and estimated wire loads. The source column says "extracted" for
the drawn reference alone (signoff/espyn_ref.toml), "schematic" for the
whole circuit with the extracted reference, and "model" for the Python
model. Where a bench runs several cases or mismatch samples at a
corner (supply ends, ramps, codes, samples), the corner stands for its
worst one, and the worst column names the corner. A printed row with
no limit gives the span of all its values. Project rows are marked with
a P, and stretch rows, which gate nothing, with an S. The locked rows
of the specification come first, then the project and stretch rows in
the order of signoff/espyn.toml. The mismatch rows draw 20 fixed-seed
samples at tt (dnl at every corner), and the four LNA sigmas are those
of the signed LNA current error. The supply row is the largest over
the four TEST codes; TEST = 10, with the pad buffer on, draws most
(139.7 uA at tt against 112.9 uA at TEST = 01, in a run of the supply
bench at tt on the schematic). Each description ends with its row's
name.

.. results table

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 12 10 8 10

   * - Row
     - Limit
     - Worst
     - Typical (tt)
     - Best
     - Unit
     - Source
   * - Reference after trim, 27 C, 1.62 and 1.98 V [ref_trimmed]
     - 9.8 to 10.2
     - 9.906 (fast)
     - 10.04
     - 10.04
     - uA
     - extracted
   * - Reference after trim, whole circuit [ref_trimmed]
     - 9.8 to 10.2
     - 9.906 (fast)
     - 10.04
     - 10.04
     - uA
     - schematic
   * - LNA current against programmed, all codes [lna_bias]
     - at most 3
     - 1.999 (fast)
     - 1.303
     - 1.053
     - %
     - schematic
   * - Distribution DNL, 20 mismatch samples [dnl]
     - at most 0.25
     - 0.02487 (slow)
     - 0.01931
     - 0.0163
     - LSB
     - schematic
   * - Loop phase margin, all codes and TEST modes, window shut and open [loop_pm]
     - at least 55
     - 69.99 (slow_hot)
     - 74.21
     - 78.1
     - deg
     - schematic
   * - LNA current 50 us after the ramp, 1 us and 1 ms [startup]
     - at most 1
     - 0.001039 (fast_cold)
     - 0.0008795
     - 0.0002392
     - %
     - schematic
   * - Pad current against the reference [pad]
     - at most 1.5
     - 0.1398 (slow)
     - 0.01695
     - 0.006361
     - %
     - schematic
   * - Supply current without the LNA, maximum codes, largest over the TEST codes [supply]
     - at most 220
     - 142.3
     - 142.3
     - -
     - uA
     - schematic
   * - Largest trim step, 27 C [trim_step]
     - at most 2
     - 1.845 (slow_hot)
     - 1.842
     - 1.838
     - %
     - schematic
   * - LNA current at CUR 0 [lna_off]
     - at most 3
     - 0.03302 (fast)
     - 0.003859
     - 0.003055
     - uA
     - schematic
   * - LNA current after trim against 0.3 mA per code [lna_range]
     - at most 5
     - 1.557
     - 1.557
     - -
     - %
     - schematic
   * - Whole circuit in a transient, tt [function_tt]
     - at most 3
     - 1.411
     - 1.411
     - -
     - %
     - schematic
   * - Whole circuit in a transient [function]
     - at most 3
     - 2.08 (fast)
     - 1.411
     - 1.055
     - %
     - schematic
   * - Model against transistors, LNA current [model]
     - at most 1
     - 0.06581 (fast_cold)
     - 0.0452
     - 0.0419
     - %
     - model
   * - LNA unit gm, -40 to 85 C against 27 C [gm_temp] (S)
     - at most 10
     - 5.062 (slow)
     - 4.112
     - 1.958
     - %
     - schematic
   * - RF_BIAS noise at the LNA gate, 1 to 5 MHz [noise] (S)
     - at most 5
     - 10.41 (slow_hot)
     - 7.429
     - 5.903
     - nV/rtHz
     - schematic
   * - Reference before trim, code 16, 27 C [ref_untrimmed] (S)
     - printed
     - 8.749 to 12.21
     - 10.17
     - -
     - uA
     - schematic
   * - Trim yield, 2000 model dies [trim_yield] (S)
     - printed
     - 90.2 to 99.95
     - 99.95
     - -
     - %
     - model
   * - Replica finger against LNA unit over 50 [finger_error] (P)
     - at most 0.5
     - 0.1394 (fast)
     - 0.01753
     - 0.009547
     - %
     - schematic
   * - LNA current at the end of start-up [startup_final] (P)
     - at most 3
     - 1.621 (fast)
     - 1.137
     - 1.052
     - %
     - schematic
   * - Peak LNA current in a code hold, ratio to the larger programmed value [step_peak] (P)
     - at most 1.25
     - 1.193 (fast_cold)
     - 1.08
     - 1.08
     - -
     - schematic
   * - LNA current sigma at WIDTH 0, CUR 1, 20 samples [mismatch_w0_c1] (S)
     - printed
     - 30.84
     - 30.84
     - -
     - %
     - schematic
   * - LNA current sigma at WIDTH 0, CUR 7, 20 samples [mismatch_w0_c7] (S)
     - printed
     - 14.38
     - 14.38
     - -
     - %
     - schematic
   * - LNA current sigma at WIDTH 15, CUR 1, 20 samples [mismatch_w15_c1] (S)
     - printed
     - 6.836
     - 6.836
     - -
     - %
     - schematic
   * - LNA current sigma at WIDTH 15, CUR 7, 20 samples [mismatch_w15_c7] (S)
     - printed
     - 5.389
     - 5.389
     - -
     - %
     - schematic
   * - Reference after trim, 20 mismatch samples [ref_trimmed_mismatch] (P)
     - 9.8 to 10.2
     - 9.873
     - 9.873
     - -
     - uA
     - schematic
   * - Pad current, 20 mismatch samples [pad_mismatch] (P)
     - at most 1.5
     - 0.8556
     - 0.8556
     - -
     - %
     - schematic
   * - Peak LNA current from the ramp start to 50 us after, pad at 0.9 V, ratio [ramp_peak] (P)
     - at most 1.25
     - 1.122 (fast_cold)
     - 1.027
     - 1.013
     - -
     - schematic
   * - LNA current with VLNA from VDD - 100 mV to VDD + 50 mV [supply_split] (P)
     - at most 0.5
     - 0.09268 (slow_hot)
     - 0.07769
     - 0.07035
     - %
     - schematic
   * - Supply ripple over RF_BIAS ripple at 10 Hz [rf_bias_rejection_dc] (S)
     - printed
     - 22.8 to 25.89
     - 24.61
     - -
     - dB
     - schematic
   * - Supply ripple over RF_BIAS ripple at 1 MHz [rf_bias_rejection_1mhz] (S)
     - printed
     - 43.93 to 46.37
     - 45.38
     - -
     - dB
     - schematic
   * - LNA current ripple per volt of supply at 10 Hz [lna_ripple_dc] (S)
     - printed
     - 0.3482 to 1.06
     - 0.5373
     - -
     - %/V
     - schematic
   * - LNA current ripple per volt of supply at 1 MHz [lna_ripple_1mhz] (S)
     - printed
     - 62.87 to 86.4
     - 74.29
     - -
     - %/V
     - schematic
   * - LNA current shift in and after TEST = 10, pad held or floating [test_shift] (P)
     - at most 3
     - 1.815 (slow)
     - 0.8702
     - 0.8634
     - %
     - schematic
   * - Pad against RF_BIAS in TEST = 10, 10 Mohm and 100 pF [rf_bias_read_mv] (P)
     - at most 5
     - 1.425 (slow)
     - 1.067
     - 0.8326
     - mV
     - schematic
   * - Time from a code edge until the LNA current stays within 3% [settle_us] (P)
     - at most 5
     - 3.31 (fast)
     - 1.69
     - 1.42
     - us
     - schematic
   * - Lowest LNA current in a code hold, ratio to the smaller programmed value [step_dip] (S)
     - printed
     - 0.06219 to 0.06376
     - 0.06328
     - -
     - -
     - schematic
   * - step_dip at the edges that raise the width code [step_dip_width_up] (S)
     - printed
     - 0.06219 to 0.06376
     - 0.06328
     - -
     - -
     - schematic
   * - step_dip at the edges that lower the width code [step_dip_width_down] (S)
     - printed
     - 0.08532 to 0.1175
     - 0.1113
     - -
     - -
     - schematic
   * - Settling after a 1 us VLNA step from VDD - 100 mV to VDD + 50 mV [vlna_step_settle] (S)
     - printed
     - 2.99 to 5.28
     - 4.1
     - -
     - us
     - schematic
   * - Settling of the window bench's steps, 20 mismatch samples [settle_mismatch_us] (S)
     - at most 5
     - 6.11
     - 6.11
     - -
     - us
     - schematic
   * - Follower loop phase margin, window open, WIDTH 0 and 15, CUR 1 and 7 [follower_pm] (P)
     - at least 55
     - 82.58 (fast)
     - 85.11
     - 88.33
     - deg
     - schematic
   * - Pad buffer loop phase margin, TEST = 10, pad at 10 Mohm and 100 pF and bare [buffer_pm] (P)
     - at least 55
     - 82.46 (slow_hot)
     - 83.56
     - 84.5
     - deg
     - schematic
   * - Peak LNA current around supply dips to 1.4, 1.3, 1.2 and 0.9 V, ratio [brownout_peak] (P)
     - at most 1.25
     - 1.151 (fast)
     - 1.106
     - 1.071
     - -
     - schematic
   * - Settling after the return of a supply dip [brownout_settle_us] (P)
     - at most 5
     - 3.92 (slow)
     - 2.55
     - 2.09
     - us
     - schematic
   * - Trim yield for production, 2000 model dies a corner [trim_yield_production] (P)
     - at least 99.7
     - 90.2 (fast_cold)
     - 99.95
     - 99.95
     - %
     - model

.. end of results table

6 Dynamic behaviour
===================

The figures of this section come from the run of section 5, on the
schematic with the extracted reference. The per-corner tables are
written by tools/tables.py from that run.

6.1 Code steps and wake-up
--------------------------

The function bench steps WIDTH 0 to 15 and 15 to 0 at CUR 7, 1 to 15
and 15 to 1 at CUR 1, 7 to 8 and 8 to 7 at CUR 4, CUR 0 to 7 and 7 to 0
at WIDTH 0 and CUR 0 to 4 at WIDTH 7, besides its mixed steps. Each
edge opens the settling window, and the LNA's new units join after it
closes. Settling is the time from the edge until the LNA current stays
within 3% of its final value, the peak is the largest current in a hold
against the larger programmed value, and the dip the smallest against
the smaller one. A wake-up from CUR 0 is one of these edges. The table
gives the worst over every edge at each corner.

The deepest dips come with the edges that turn width units on. The
replica takes the new width at once and the follower takes RF_BIAS down
to the new VG within the window, while the new LNA units join only when
their cascode lines rise after it, so for up to about 2 us the old units
alone carry the lower bias: WIDTH 0 to 15 at CUR 7 dips to 0.063 of the
programmed value at tt. An edge that only turns units off dips less
(WIDTH 15 to 0 at CUR 7, 0.19 at tt), and edges that turn some bits on
and others off lie between (WIDTH 7 to 8 and 8 to 7 at CUR 4, 0.11).
Turning units on with RF_BIAS still at the old VG would give a peak of
up to 16 times instead. The function bench prints the dip apart for the
edges that raise the width code (step_dip_width_up) and those that lower
it (step_dip_width_down); the figures here are from a run of the
function bench at tt on the schematic with the extracted reference.

.. corner table: code steps

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Peak, ratio
     - Dip, ratio
     - Dip, width up
     - Dip, width down
   * - tt
     - 1.69
     - 1.08
     - 0.06328
     - 0.06328
     - 0.1113
   * - slow
     - 2.48
     - 1.093
     - 0.06219
     - 0.06219
     - 0.08532
   * - fast
     - 3.31
     - 1.102
     - 0.06376
     - 0.06376
     - 0.1175
   * - slow_hot
     - 1.42
     - 1.093
     - 0.06303
     - 0.06303
     - 0.1172
   * - fast_cold
     - 2.18
     - 1.193
     - 0.06326
     - 0.06326
     - 0.1035

.. end of corner table: code steps

6.2 Power-up
------------

The power-up hold keeps VG at VSS until the reference carries 3.6 to
4.3 uA, and its release opens a settling window. The start-up bench
ramps both supplies from 0 V in 1 us and in 1 ms with the pad held at
0.9 V through 1 kohm. A 10 ms ramp at fast_cold, run once outside CI on
the schematic, peaked at 1.014 times the programmed current (design
notes, section 8.4). Power-up with the pad floating was not run on this
circuit. The table gives the worst of the two ramps at each corner.

.. corner table: power-up

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak during the ramp, ratio
     - Error 50 us after (%)
     - Final against programmed (%)
   * - tt
     - 1.027
     - 0.0008795
     - 1.137
   * - slow
     - 1.074
     - 0.000766
     - 1.054
   * - fast
     - 1.057
     - 0.0002392
     - 1.621
   * - slow_hot
     - 1.013
     - 0.0003706
     - 1.052
   * - fast_cold
     - 1.122
     - 0.001039
     - 1.354

.. end of corner table: power-up

6.3 Supply dips
---------------

A fall of VDD of more than about 100 mV below its recent peak, faster
than about 3 mV/us, re-arms the power-up hold until VDD is back within
about 100 mV of that peak. The loop restarts through the settling
window on the return, so RF_BIAS does not climb while the LNA starves
in the dip. A step down of more than 100 mV that stays holds the bias
lines until the detector has bled down to the new supply, up to about
100 us for 1.98 to 1.62 V. The brownout bench dips VDD and VLNA
together, with the code pins on them, to 1.4, 1.3, 1.2 and 0.9 V for
10 us with 1 us edges at WIDTH 15, CUR 7. The table gives the worst dip
at each corner.

.. corner table: supply

.. list-table::
   :header-rows: 1

   * - Corner
     - RF_BIAS rejection, 10 Hz (dB)
     - RF_BIAS rejection, 1 MHz (dB)
     - LNA ripple, 10 Hz (%/V)
     - LNA ripple, 1 MHz (%/V)
     - Split supply (%)
     - VLNA step settling (us)
   * - tt
     - 24.61
     - 45.38
     - 0.5373
     - 74.29
     - 0.07769
     - 4.1
   * - slow
     - 25.89
     - 44.91
     - 1.06
     - 78.95
     - 0.08625
     - 5.23
   * - fast
     - 23.92
     - 43.93
     - 0.3482
     - 69.51
     - 0.08823
     - 3.19
   * - slow_hot
     - 22.8
     - 44.71
     - 0.5445
     - 62.87
     - 0.09268
     - 2.99
   * - fast_cold
     - 25.09
     - 46.37
     - 0.7001
     - 86.4
     - 0.07035
     - 5.28

.. end of corner table: supply dips

6.4 Supply rejection and the LNA supply
---------------------------------------

Both supplies carry the same ripple in the psrr bench, at WIDTH 0 and 15
and CUR 1 and 7. At 1 MHz most of the LNA current's ripple comes
through the LNA's own cascode and drain, not through RF_BIAS. The split
column is the LNA current's largest change with VLNA from VDD - 100 mV
to VDD + 50 mV. The table gives the worst code at each corner.

.. corner table: supply

.. list-table::
   :header-rows: 1

   * - Corner
     - RF_BIAS rejection, 10 Hz (dB)
     - RF_BIAS rejection, 1 MHz (dB)
     - LNA ripple, 10 Hz (%/V)
     - LNA ripple, 1 MHz (%/V)
     - Split supply (%)
     - VLNA step settling (us)
   * - tt
     - 24.61
     - 45.38
     - 0.5373
     - 74.3
     - 0.07769
     - 4.1
   * - slow
     - 25.89
     - 44.92
     - 1.06
     - 78.97
     - 0.08625
     - 5.23
   * - fast
     - 23.92
     - 43.93
     - 0.3482
     - 69.52
     - 0.08823
     - 3.19
   * - slow_hot
     - 22.8
     - 44.71
     - 0.5445
     - 62.88
     - 0.09268
     - 2.99
   * - fast_cold
     - 25.09
     - 46.37
     - 0.7001
     - 86.41
     - 0.07035
     - 5.28

.. end of corner table: supply

6.5 Test modes and loading
--------------------------

The testmode bench takes TEST 01 to 10 to 00 at WIDTH 15, CUR 7 and at
WIDTH 0, CUR 1, with the pad held at 0, 0.9 and 1.8 V through 1 kohm,
floating on 100 pF after being held at 0 and 1.8 V, and read with
10 Mohm and 100 pF. The table gives the worst case at each corner.

.. corner table: test modes

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA shift, steady and peak (%)
     - Pad against RF_BIAS (mV)
   * - tt
     - 0.8702
     - 1.067
   * - slow
     - 1.815
     - 1.425
   * - fast
     - 0.8902
     - 0.8326
   * - slow_hot
     - 1.65
     - 0.9739
   * - fast_cold
     - 0.8634
     - 1.159

.. end of corner table: test modes

The outputs take the loads below. R_ISO (100 kohm) feeds RF_BIAS, so a
DC load of 1 nA on it drops 0.1 mV, a few tenths of a percent of the
LNA current.

.. list-table::
   :header-rows: 1

   * - Pin
     - TEST mode
     - Load
   * - RF_BIAS
     - every mode
     - gates only (no DC load), 20 pF of decoupling, the LNA's 10 kohm
       bias resistor
   * - CAS3..CAS0
     - every mode
     - gates only, 2 pF of decoupling each
   * - PAD
     - 01
     - held at 0.9 V through 1 kohm and 100 pF
   * - PAD
     - 10
     - at least 10 Mohm and up to 100 pF. A source driving the pad
       moves no bias but gives no reading
   * - PAD
     - 00, 11
     - isolated

7 Typical characteristics
=========================

The plots below were made by ``make plots`` (tools/plots.py), which
runs the benches through ``signoff sim`` and draws each plot from the
bench's own data. Each plot names its run and commit in its caption.
All of them are schematic with the extracted reference.

.. figure:: espyn_lna_current.png

   LNA current against width code for current codes 1 to 7 at tt, with
   the programmed value and the error against it (lna bench).

.. figure:: espyn_trim.png

   Reference against trim code at 27 C and 1.80 V at the five corners,
   with the 9.8 and 10.2 uA limits of the trimmed reference (trim bench).

.. figure:: espyn_loop.png

   Replica loop gain and phase at the code with the lowest margin
   (slow_hot, TEST = 00 with the settling window held open, WIDTH 0,
   CUR 1, 70.0 degrees, loop bench).

.. figure:: espyn_startup.png

   LNA current and supply after ramps of 1 us and 1 ms at tt (startup
   bench).

.. figure:: espyn_code_steps.png

   LNA current through the width and current code steps at tt, with the
   codes below (function bench).

.. figure:: espyn_noise.png

   RF_BIAS noise at the LNA gate at its worst code (WIDTH 0, CUR 1) at
   tt, with the 5 nV/rtHz stretch limit (noise bench, swept before its
   band was made linear to 5 MHz).

8 Production trim
=================

The trim is made once, at 27 C and 1.80 V, from the pad copy of the
reference (TEST = 01, pad held at 0.9 V). The tester reads the pad at
the reset code (16), which gives the core current through the trim law
I_REF = I_C (54 + TRIM) / 28, and the law gives the code nearest 10 uA.
The pad is read again at that code. A reading within half a step
(I_C / 28) of 10 uA confirms it. Otherwise the neighbour toward 10 uA
is read and the nearer reading wins. A die takes two or three readings.

``python3 -m espyn.trim LOG`` walks the procedure over a tester log, a
CSV file with the columns code, pad_ua (uA), temp_c and vdd_v, and
prints the confirmed code ("code 20") only when the log holds exactly
the readings that the procedure asks for. An incomplete log is refused
with the code needed next ("log incomplete: code 21 not read"), and
readings that the procedure did not ask for, such as a full sweep, are
refused with their codes. A log taken away from 27 C or 1.80 V, a
garbled log, or a die whose code would fall outside 0 to 31 is refused
with its fault named. Every message names the log, and a log whose pad
currents look like amperes gets a hint about units. While a die is on
the socket, ``python3 -m espyn.trim --next LOG`` prints the code to read
next ("next 21"), or "done, code 21". The trim bench runs
this procedure on the simulated pad at every corner, and the ref_trimmed
rows judge the result at 1.62 and 1.98 V.

The yield bench runs the same procedure on 2000 model dies a corner
(seed 8), with the mismatch sigmas of the core, the trim units and the
pad copy measured in the same run (20 copies a block, seed 11). The
trim yield, the share of dies within 2% of 10 uA at both supply ends, is
given below with the share of dies whose LNA current holds 3% at every
width and current code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim yield (%)
     - LNA within 3% (%)
     - Core sigma (%)
     - Trim unit sigma (%)
     - Copy sigma (%)
     - Finger VT sigma (mV)
   * - tt
     - 99.95
     - 0
     - 4.76
     - 2.24
     - 0.424
     - 16.80
   * - slow
     - 95.35
     - 0
     - 4.82
     - 2.28
     - 0.424
     - 16.84
   * - fast
     - 97.25
     - 0
     - 4.66
     - 2.17
     - 0.425
     - 16.78
   * - slow_hot
     - 92.95
     - 0
     - 4.58
     - 2.08
     - 0.424
     - 16.90
   * - fast_cold
     - 90.05
     - 0
     - 4.92
     - 2.37
     - 0.425
     - 16.66

The trim yield is limited by the core current's mismatch at the corners
where the resistor is far from typical, where a die one or two sigma off
needs a code beyond the range. The LNA share is limited by one replica
finger's threshold mismatch, which the LNA unit averages over 50
fingers and the replica does not. The design notes (sections 6.3 and
7.3) give the levers.

9 Model
=======

espyn/model.py gives the LNA current as the programmed value times a
leg term (distribution ratio against 0.6 CUR), a drain term (one LNA
unit against 50 replica fingers at the same VGS and their own drain
voltages) and a degeneration term (the source drops across R_REP and
R_LS, with the body effect). The trim law carries a relative error for
each group of trim units. The RF_BIAS noise at the LNA gate is the
replica's input noise plus the leg noise over the replica's gm, passed
by R_ISO and C_D, plus R_ISO's own filtered noise.

The model bench takes every parameter from block runs at the corner of
its own run and compares the model with the whole circuit at the 16
width codes for current codes 1 and 7. The model row is in section 5.
The model's RF_BIAS noise at WIDTH 0 and CUR 1, 1 MHz, is compared with
the noise bench on the whole circuit (its worst code and frequency,
which is the same point) in the table below, from the run of section 5. The model takes the loop gain as large at 1 MHz and leaves
out the OTA's own noise, and no row holds its figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (nV/rtHz)
     - Replica, reference, R_ISO (nV/rtHz)
     - Noise bench (nV/rtHz)
   * - tt
     - 8.13
     - 6.94, 1.84, 3.81
     - 7.49
   * - slow
     - 6.89
     - 5.94, 1.37, 3.22
     - 6.30
   * - fast
     - 9.95
     - 8.54, 2.57, 4.41
     - 9.58
   * - slow_hot
     - 10.34
     - 8.85, 2.93, 4.47
     - 10.94
   * - fast_cold
     - 6.32
     - 5.34, 1.14, 3.19
     - 5.95

10 Layout
=========

espyn_ref, the reference with its trim mirror, is drawn by
layout/espyn_ref.py with klayout.db and measures 57.5 um x 152.6 um. The
NMOS pair, the trim units and the core diode share one common-centroid
array with dummies at its ends, the PMOS mirror is interdigitated, and
the resistor segments are interleaved between dummies. DRC is clean in
the KLayout deck and in Magic's rules, LVS matches, and every bench
simulates its capacitance extraction. The other four cells are not
drawn.

.. figure:: espyn_ref_layout.png

   espyn_ref as drawn (``make layout``, generated by layout/espyn_ref.py).

11 Not met or not verified
==========================

The items below are written down plainly. None of them is a binding row
of the specification.

* The noise stretch row misses at every corner, from 5.91 nV/rtHz at
  fast_cold to 10.47 nV/rtHz at slow_hot against 5. The single replica
  finger's flicker noise reaches VG at WIDTH 0.
* The replica's mismatch spreads the LNA current by 5.2 to 31.3%
  (sigma at tt), so almost no die holds 3% at every code on silicon. The
  specification judges the LNA current at the corners without mismatch.
* The trim yield is 90.2 to 99.95% over the corners, not 100%.
* Only espyn_ref is drawn. The distribution, replica, OTA, settling
  window, power-up hold and mux are judged as schematic with estimated
  wire loads.
* In the pad buffer's turn-off at fast its fold nodes overshoot to
  2.05 V for 0.28 us in all, and the copy-select node of the TEST
  decode charges to 2.34 V after a 01 to 10 edge (as it did before the
  buffer). Neither was mended.
* The power-up hold releases at I_REF of 3.6 to 4.3 uA. At trim code 0
  at the slow corner the running I_REF, about 5.7 uA, is estimated from
  the trim law and was not simulated, so the hold's margin there (about
  1.3) is not verified.
* The noise stretch row was met at tt (2.75 nV/rtHz) with R_ISO at
  300 kohm, which cost the function row a third of its margin at tt.
  R_ISO stays at 100 kohm (design notes, section 8.5).
* With the settling window held open the loop bench runs CUR 1 and 7
  at every width, the smallest and largest replica gm, and not CUR 2
  to 6.
* Power-up with the pad floating was not run on this circuit. The
  start-up bench holds the pad at 0.9 V through 1 kohm.
* No row holds the model's noise figure, which lies within 10% of the
  noise bench at every corner.
* The mismatch rows and the yield's block sigmas are drawn at tt, or
  at each corner's own process for the yield, with 20 samples or copies
  each, so their sigmas carry about 16% of sampling spread.

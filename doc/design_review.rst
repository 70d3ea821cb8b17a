Design review
=============

The plan of the back end was reviewed twice before design work. The first
review found R1 to R10 and the plan was changed for each. The second review
found S1 to S5 by reading the plan and the specification. Every case below
held for the plan as written, and none of the fixes eases a limit.

The last column names what covers each case. Entries marked *now* exist in
this repository and run in ``make check`` or as the named command. Entries
marked *planned* are benches, rows or studies that are not built yet, each of
which stands in ``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The diode-loaded preamplifier output sits at 0.55 V to 0.75 V at
       1.62 V, which leaves an NMOS-input StrongARM with about 0.08 V of
       overdrive at ss, 125 °C and none at ss, −40 °C.
     - serious
     - The latch has a PMOS input pair, which sees about 0.9 V to 1.1 V of
       Vsg.
     - *planned*: headroom assertions in ``sizing/size.tcl`` at the three
       corners with the comparator sizes, the ``decision_time`` row at every
       corner, and the crossing study. The sizing script does not check
       headroom yet.
   * - R2
     - Monotonic switching raises the comparator input by 0.29 V, which
       pushes the input pair towards triode in the last decisions and gives
       each bit its own threshold.
     - serious
     - Split-capacitor switching holds the top-plate common mode. Groups
       16 C0 to 2 C0 are drawn as halves.
     - *now*: ``cap_array`` draws the 16 C0 to 2 C0 groups as halves with a
       bottom-plate port each, checked by ``place-2`` of
       ``tests/placement.test`` and by LVS against
       ``netlist/cap_array.spice``. *planned*: the ``carry_codes`` row at tt
       and ss, and the linearity bench on the split algorithm.
   * - R3
     - Near 0.9 V the standard-threshold sampling gate does not conduct at
       ss, −40 °C, and the NMOS barely conducts at ss, 125 °C.
     - serious
     - The gate uses nfet_01v8_lvt and pfet_01v8_lvt devices, sized for the
       settling resistance over 0.6 V to 1.2 V at every corner.
     - *now*: ``sizing/size.tcl`` sizes the gate from ngspice DC runs at tt,
       ss and ff, and ``tests/sizing.test`` (``ron-1`` to ``ron-6``) tests
       the limit. *planned*: the conversion rows at every corner, and the
       ss, −40 °C point in the crossing study.
   * - R4
     - With 2 µm units the cap high and cap low corners move the gain by
       +3.3 % and −4.1 %, and the linearity bench on the CDAC alone cannot
       see the comparator's input capacitance.
     - serious
     - C0 is the smallest square that holds the gain error within ±2 % at
       both capacitor corners, with Cp estimated from the input pair and
       the sampling gate.
     - *now*: the gain budget of ``sizing/size.tcl`` and ``gain-1`` to
       ``gain-9``. ``make capacitance`` reads the extracted ``cap_array``
       and reports each group's capacitance and each top plate's parasitic
       capacitance: 34.7 fF a side within the array alone, against the
       10 fF of wiring in the hand Cp. *planned*: the ``gain_error`` row on ``sar_backend`` at
       every corner and the ``carry_codes`` row.
   * - R5
     - A ramp sized for the healthy spread cannot find the offset of the
       ``half_input_w`` fault, so the run is void, and a wider ramp is far
       too slow for CI.
     - serious
     - Bisection with ``alterparam`` over ±100 mV to 0.5 mV, then a slow
       ramp over ±1 mV in both directions. Outside ±100 mV the bench prints
       the clamp value.
     - *planned*: the ``offset`` row, the ``half_input_w`` fault and the
       timing of CI on two cores.
   * - R6
     - Kickback measured at the first comparison misses later comparisons,
       where the input pair's Cgd is larger.
     - serious
     - The kickback bench runs six comparisons as in a conversion and
       reports the larger side.
     - *planned*: the ``kickback`` row.
   * - R7
     - The offset budget left out the regenerative pair of the latch and any
       systematic offset, which gives σ of about 2.7 mV.
     - serious
     - Four contributors with a total σ of 2.1 mV and a systematic offset
       below 0.5 mV.
     - *now*: the offset budget of ``sizing/size.tcl`` with all four
       contributors, ``offset-1`` to ``offset-8``, and the Monte Carlo of
       the input pair in ``sizing/compare.tcl``. *planned*: the ``offset``
       row and ``make mc`` with 500 samples.
   * - R8
     - The preamplifier needs about 0.2 ns to settle after the 16 C0 move,
       which does not fit a 0.3 ns DAC slot and costs about 2.2 pJ.
     - serious
     - A 0.75 ns settling window holds the DAC and the preamplifier, with the
       latch reset inside it. The tail is sized for settling.
     - *now*: the tail current from the settling budget of
       ``sizing/size.tcl``, ``settle-1`` to ``settle-4``. *planned*: the
       ``conversion_time`` row and the ``energy`` stretch row.
   * - R9
     - A spec row with a missing bench needs the key
       ``sar_backend:spec:ROW``, and rows of other keys never stopped a
       release.
     - serious
     - Spec rows use the keys of ``signoff``, ``unbuilt`` rows name only the
       parts that ``signoff`` does not judge, and ``make release`` refuses
       while any row other than an out-of-reach row stands.
     - *now*: the lock comparison and the verdict of ``signoff run`` in
       every CI run. *planned*: ``make release`` and its test.
   * - R10
     - A same-address read between the two flip times of a mixed-polarity
       write returns neither word.
     - serious (next release)
     - The read evaluates and latches in the first half-cycle and the write
       wordline rises in the second.
     - *planned*: the collision bench at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The carry-code frames step each top plate by at most 15 LSB, so a
       sampling gate too slow for a full-scale step still gives six right
       codes, and no other row measures sampling settling.
     - serious
     - A frame at the far end of the range precedes each carry-code frame
       (code 63 before 15, 16 and 31, code 0 before 32, 47 and 48). Errors
       are counted in the carry-code frames.
     - *now*: the full-scale settling study in ``study/sampling.tcl``,
       which leaves at most 0.037 LSB after 8 ns at ss with the sized gate.
       *planned*: the ``carry_codes`` row with the far-end frames.
   * - S2
     - Checkerboard and uniform patterns cannot see a register-file decoder
       that swaps or ignores address bits, because the swapped words hold
       equal values.
     - serious (next release)
     - The pattern bench also writes every word with its own address, reads
       all eight after all writes, then repeats with the complement, in both
       address orders.
     - *planned*: the register-file pattern bench.
   * - S3
     - A residue of a few microvolts stalls the decision past 12 ns, and the
       SAR logic has neither a time limit nor a recovery when sample rises
       with clkc high.
     - serious
     - Each decision has a time limit after which a fixed bit is stored, and
       the rising edge of sample resets the sequencer, clkc and the
       controls. A frame is placed on the mid-scale threshold.
     - *planned*: the SAR model of the conversion bench and the
       ``conversion_time`` row.
   * - S4
     - Both latch nodes rise together when clkc rises, so a buffer that
       switches on their common rise gives a false decision, which the
       decision bench times as a pass and the SAR logic stores.
     - serious
     - The output buffers are non-inverting (outputs are low in reset) with
       a threshold above the common rise. The bench times the correct output
       for each polarity and prints a failing value when the other output
       passes 50 %.
     - *planned*: the comparator and the ``decision_time`` row.
   * - S5
     - The gain row measures only the step of the 16 C0 group, so a gain
       error made by the sampling gate's channel charge is never measured.
     - serious
     - The gate's charge enlarges the held difference by +1.26 % to
       +1.56 % over the corners (``study/sampling.tcl``). ``sizing/size.tcl``
       now sets vrefp for the DAC gain divided by the sampled gain at tt and
       holds the corner spread of both within the ±2 % budget, which made C0
       larger. The gain row is to be the normalised DAC step divided by the
       sampled gain of two inputs near opposite ends of the range, at every
       corner.
     - *now*: the gain budget of ``sizing/size.tcl`` (``gain-10`` to
       ``gain-12``) and the sampled-gain study, which agrees with the
       budget's scaled values within 1 %. *planned*: the ``gain_error`` row
       with the sampled gain.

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
     - *now*: the comparator sizing of ``sizing/size.tcl`` asserts every
       saturation margin (≥ 50 mV) and the latch overdrive (≥ 0.2 V) at tt,
       ss and ff from ngspice operating points and reports the crossings
       (least overdrive 431 mV at ss, −40 °C), with ``comparator-1`` to
       ``comparator-8``; the ``decision_time`` row on the extracted
       comparator at every corner. *planned*: the crossing study.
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
       ``netlist/cap_array.spice``. ``cdac`` drives each half with its own
       driver, and the linearity bench (``benches/linearity.tcl``) runs the
       split algorithm on both sides with the extracted weights: the ``dnl``
       and ``inl`` rows at tt, ss and ff (dnl +0.0053, +0.0046 and +0.0061 LSB,
       inl −0.0053, −0.0046 and +0.0061 LSB), and the
       ``msb_unit_design`` fault. *planned*: the ``carry_codes`` row at tt
       and ss, the only one that sees a threshold that moves with the common
       mode.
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
     - *now*: the gain budget of ``sizing/size.tcl``, now held to ±1.5 %
       (−1.45 % at cap low with 8.50 µm units), and ``gain-1`` to ``gain-9``.
       ``sizing/top_plate.tcl`` in ``make check`` compares the hand Cp with
       the extracted ``cdac`` and comparator within 15 % (262.5 fF against
       253.6 fF, D1). *planned*: the ``gain_error`` row on ``sar_backend``
       at every corner and the ``carry_codes`` row.
   * - R5
     - A ramp sized for the healthy spread cannot find the offset of the
       ``half_input_w`` fault, so the run is void, and a wider ramp is far
       too slow for CI.
     - serious
     - Bisection with ``alterparam`` over ±100 mV to 0.5 mV, then a slow
       ramp over ±1 mV in both directions. Outside ±100 mV the bench prints
       the clamp value.
     - *now*: ``benches/offset.sp`` with the clamp values, tested by
       ``tests/benches.test`` (±3 mV and ±150 mV planted), the ``offset`` row
       on the extracted comparator, the ``half_input_w`` fault, and the CI
       time on two cores recorded with each landing.
   * - R6
     - Kickback measured at the first comparison misses later comparisons,
       where the input pair's Cgd is larger.
     - serious
     - The kickback bench runs six comparisons as in a conversion and
       reports the larger side.
     - *now*: ``benches/kickback.sp``, six comparisons with the controls
       held, on the block's schematic (0.44 mV at tt, 0.60 mV at ss, 0.42 mV
       at ff); the ``kickback`` row stays pending until the block is laid
       out.
   * - R7
     - The offset budget left out the regenerative pair of the latch and any
       systematic offset, which gives σ of about 2.7 mV.
     - serious
     - Four contributors with a total σ of 2.1 mV and a systematic offset
       below 0.5 mV.
     - *now*: the offset shares of five contributors (the PMOS cross pair
       added) measured by planted threshold shifts in ``sizing/size.tcl``,
       the systematic offset check, ``comparator-19`` to ``comparator-23``,
       the Monte Carlo of the input pair in ``sizing/compare.tcl``, and the
       ``offset`` row. *planned*: ``make mc`` with 500 samples.
   * - R8
     - The preamplifier needs about 0.2 ns to settle after the 16 C0 move,
       which does not fit a 0.3 ns DAC slot and costs about 2.2 pJ.
     - serious
     - A 0.75 ns settling window holds the DAC and the preamplifier, with the
       latch reset inside it. The tail is sized for settling.
     - *now*: the tail current from the settling budget of
       ``sizing/size.tcl``, ``settle-1`` to ``settle-4``, and the simulated
       recovery and six-cycle check of the comparator sizing
       (``comparator-13`` to ``comparator-18``). *planned*: the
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
       which leaves at most 0.037 LSB after 8 ns at ss with the sized gate,
       and ``benches/conversion.sp``, whose carry frames each follow a frame
       of code 63 or 0. On the block's schematic the carry codes are right at
       ff and tt, and codes 16 and 47 read one code out at ss, because the
       conversion gain and the far-end frame's memory move their sixth
       residue 4.07 mV past the threshold (L2, B1); the ``carry_codes``
       row stays pending until the block is laid out. ``make loop`` runs the same frames on the
       extracted cells, where the far-end frame leaves up to 13.2 mV at ss
       (design review B1).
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
     - *now*: ``benches/sar_logic.spice``, with a 2 ns time limit and the
       fixed bit 1, tested by ``sar-2`` (a comparator that never decides),
       ``sar-3`` (an answer after the limit) and ``sar-4`` (sample rising
       during a conversion); the mid-scale frame of
       ``benches/conversion.sp``. The ``conversion_time`` row stays pending
       until the block is laid out.
   * - S4
     - Both latch nodes rise together when clkc rises, so a buffer that
       switches on their common rise gives a false decision, which the
       decision bench times as a pass and the SAR logic stores.
     - serious
     - The output buffers are non-inverting (outputs are low in reset) with
       a threshold above the common rise. The bench times the correct output
       for each polarity and prints a failing value when the other output
       passes 50 %.
     - *now*: the sizing asserts the first buffer's threshold 100 mV above
       the common rise of la and lb at tt, ss and ff, and
       ``benches/decision.sp`` prints 99 ns when the other output passes
       50 %, tested with swapped and stuck outputs in
       ``tests/benches.test``; the ``decision_time`` row.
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
       budget's scaled values within 1 %; ``gain_error_pct`` of
       ``benches/conversion.sp``, the 16 C0 step over the sampled gain of a
       code 63 and a code 0 frame, tested on an ideal block in
       ``tests/conversion.test``. On the block's schematic the sampled gain
       is 1.014 at every corner. The ``gain_error`` row stays pending until
       the block is laid out.

Simulated check and amended comparator
--------------------------------------

After the sizing landed, the first-estimate comparator was simulated at
schematic level (C1, C2), and the amended plan was read again with short
ngspice runs (K1 to K5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a pfet_01v8 latch input pair at L = 0.5 µm the pair's Vsg (the
       load's Vgs) lies below its threshold, and the latch never decides. A
       short pfet_01v8 pair nearly misses the overdrive rule at ff.
     - serious
     - The latch device, loads and tail are chosen together by simulation.
       The chosen pair is pfet_01v8_lvt at L = 0.5 µm (1 µm before the
       comparator's repair, design review L3).
     - *now*: candidates ``first`` (overdrive −166 mV) and ``short`` in the
       comparator sizing, whose overdrive assertion is tested by
       ``comparator-5`` and ``comparator-6``; the ``decision_time`` row on
       the extracted comparator (0.88 ns at ss, 0.63 ns at tt, 0.46 ns at
       ff).
   * - C2
     - The hand model gave a preamplifier gain of 2.34 where simulation
       gives 1.15, because it left out the load's body effect and real
       inversion level.
     - serious
     - The gain comes from ngspice, and the hand model takes gms = n·gm of
       the load from a sweep at the output level.
     - *now*: ``comparator-32`` (hand gain 3.42 against 3.53 simulated at
       tt, within 15 %).
   * - K1
     - After a full steer during sampling, a −0.5 LSB residue took 1.01 ns
       to recover at ss, and code 47 read 48.
     - serious
     - An nfet equalises the preamplifier outputs for about 0.3 ns after
       clkc falls. The sizing's recovery run asserts the right sign and a
       quarter-LSB settling inside the 0.75 ns window.
     - *now*: the recovery assertion (0.750 ns at ss on the extracted
       cell in ``sizing/wiring.tcl``, 0.867 ns in the sizing's decks, a
       listed miss there), ``comparator-13`` to ``comparator-18``. *planned*: the
       ``carry_codes`` row at ss.
   * - K2
     - At each latch reset the lvt pair's gate charge pulls the preamplifier
       outputs down, the input pair leaves saturation and the plates dip by
       2.39 mV.
     - serious
     - The sizing checks the lowest preamplifier output during six
       comparisons against the tail node plus Vdsat, and the kickback on
       floating 2.2 pF plates against 1.5 mV.
     - *now*: kickback of the chosen comparator 0.81 mV at ss and 1.28 mV
       at ss with 1.5 V in the sizing, 1.11 mV at ss on the extracted cell
       (``sizing/wiring.tcl``), ``comparator-9`` and ``comparator-10``.
       *planned*: the ``kickback`` row on ``sar_backend``.
   * - K3
     - gm-ratio referral of the latch and load terms is wrong in both
       directions, and the PMOS cross pair has no row.
     - serious
     - Each share is a planted threshold shift's sensitivity times the
       kit's σ, with the cross pair as a fifth row, checked by a
       Monte Carlo.
     - *now*: shares total 1.918 mV settled and 2.527 mV after the loop's
       window; the ``offset`` row on the extracted comparator, met with
       σ 2.76 mV and a mean of +0.41 mV (mean + 3σ +8.69 mV), and the
       offset bench over 120 seeds, σ 2.48 mV (2.61 mV with the cell's
       resistance, run outside CI).
   * - K4
     - The energy stretch row is out of reach: the latch and buffers and
       the preamplifier take about 5 pJ per conversion at tt.
     - moderate (stretch)
     - The row is measured with its breakdown and stays a stretch.
     - *now*: the sizing reports 8.31 pJ at tt over six comparisons; the
       ``energy`` stretch row reads 11.92 pJ at tt on the block's schematic,
       with vdd and vrefp apart (the back-end chapter).
   * - K5
     - The offset method needs about 90 cycles a sample, about 23 minutes
       of CI on two cores.
     - moderate
     - Bisection to 0.5 mV and a 0.1 mV ramp over ±1 mV, about 50 cycles.
     - *now*: ``benches/offset.sp`` (9 bisection steps of two cycles and
       21 ramp cycles over ±0.5 mV) and the CI time recorded with this
       landing.

CDAC check
----------

When the CDAC was extracted, its top-plate capacitance was compared with the
hand Cp that chooses C0 (D1), and the settling of its drivers was simulated
on the extracted cell (D2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The hand Cp was 166.8 fF against 246 fF from the extracted cdac and
       comparator at 7.75 µm units (ratio 1.47). The pair's closed-form input
       capacitance was 104.1 fF against 127.2 fF simulated and 149.5 fF
       extracted, and the 10 fF of wiring stood against about 66 fF in the
       array and gate and 22 fF at the comparator's inputs. With the low Cp
       the hand gain error would have left nothing of the row.
     - serious
     - The sizing takes the chosen comparator's simulated input capacitance
       and a wiring term that grows with the unit side, and holds the wiring
       at its nominal value over the corners. C0 grew to 8.50 µm.
     - *now*: ``sizing/top_plate.tcl`` in ``make check`` (ratio 0.966 on
       both sides) and ``tests/top_plate.test``. *planned*: the
       ``gain_error`` row on ``sar_backend``.
   * - D2
     - The drivers were sized on a lumped deck and settle the 16 C0 step to
       4.38 mV in the 0.75 ns window at ss. On the extracted cdac with its
       resistors the error is 11.06 mV against the 4.69 mV limit, and with
       the resistance of vrefp and vrefn shorted it is −2.27 mV. Each driver
       row takes both references from a 0.3 µm metal2 line fed at one end.
     - serious
     - Not fixed yet: the reference lines of the driver rows must be
       strapped or fed from both ends, and the settling checked again on the
       extracted cell.
     - *now*: the settling check of ``sizing/top_plate.tcl`` on the
       extracted cdac, listed as a known miss, and ``make loop`` in form
       ``rc``, whose 16 C0 step at ss with res and cap nominal is 12.0 mV
       short of the ``c`` form's in the window (design review L1).
       *planned*: the ``conversion_time`` and ``carry_codes`` rows on
       ``sar_backend``.

Back-end check
--------------

When the back end's benches first ran on its schematic, the gain error
missed its row at every corner (E1), and the faster offset bench showed that
the comparator's threshold depends on the length of its reset (E2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On the block's schematic the gain error is +3.70 % at tt, +4.09 % at
       ss and +3.51 % at ff, and at ss codes 15, 16, 47 and 48 read one code
       out. vrefp comes from a hand Cp with 100 fF of wiring, which the
       schematic lacks, and with the comparator's small-signal input
       capacitance (127 fF at tt). For the 300 mV step of the 16 C0 group
       the preamplifier is steered and loads each plate like about 47 fF
       (at ff).
     - serious
     - Not fixed yet: vrefp is to be set from the conversion gain simulated
       at tt on the extracted cells (design review L2).
     - *now*: ``gain_error_pct`` and ``carry_errors`` of
       ``benches/conversion.sp`` on the schematic, the second computation at
       ff in the back-end chapter, and the pending rows ``gain_error`` and
       ``carry_codes``. On the extracted cells with capacitance only,
       ``make loop`` gives +1.67 % at tt, +2.84 % at ss and +1.30 % at ff.
   * - E2
     - The extracted comparator's threshold moves with the length of its
       reset. One sample at ss read 1.52 mV with 3 ns of reset, 1.81 mV with
       2 ns and 7.86 mV with 1 ns, and other samples moved alike. The
       offset row is measured with 2 ns of reset, while a conversion resets
       the comparator for about 1 ns (the logic delay and the window).
     - serious
     - Fixed: the offset bench resets for the loop's 0.75 ns window, where
       the row read −9.26 mV to +9.43 mV; a faster latch reset and pulse and
       a 12 µm cross pair.
     - *now*: the ``offset`` row (−7.87 mV to +8.69 mV; −8.27 mV to
       +9.05 mV on the cell with its resistance, run outside CI) and the
       sizing's shares after the window.

Conversion loop at review
-------------------------

With the comparator and the cdac signed off, one conversion loop was run at
review on their extractions, the cdac with its resistors merged, with only
its supply resistors merged, or with its supply and reference resistors
merged, at ss with res and cap nominal and in one case with cap high. It
found L1 to L3. ``make loop`` (the back-end chapter) runs the same forms of
the cdac at the locked corners and reproduces each case. L4 was found in the
comparator's repair, when the sizing's recovery deck was run on the
extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the cdac's wiring resistance, code 16 after code 63 converts to
       17 at ss with the 0.75 ns window. The window must grow to 1.0 ns and
       the conversion to 12.71 ns. With the reference resistance merged it
       converts right in 11.15 ns.
     - serious
     - Not fixed yet: vrefp and vrefn are to be strapped to every driver,
       and the settling judged in the loop on the cdac with its resistance.
     - *now*: ``make loop`` in form ``rc``. At ss with res and cap nominal
       code 16 converts to 17 (sixth residue +1.54 mV), and codes 31, 32 and
       47 fail too; at ss with res and cap high codes 16, 31, 32 and 47 fail
       and the gain error reads −2.10 %, and at tt codes 16 and 47 fail, all
       listed misses. *planned*: the
       cdac's repair, and the ``carry_codes`` and ``conversion_time`` rows
       on the block.
   * - L2
     - The carry decisions at ss rest on 0.3 mV to 1.1 mV with the
       references merged, and with cap high code 16 fails with capacitance
       only. The sampled difference is about 2 % above the input, the DAC's
       LSB about 3 % above 18.75 mV, and the top plates keep 4 mV to 6 mV of
       the far-end input after 8 ns of tracking.
     - serious
     - Not fixed yet: vrefp is to be set from the conversion gain simulated
       at tt, and the sampling gate sized for a quarter LSB of differential
       error after a full-scale step.
     - *now*: ``make loop``, which prints the residue at every decision.
       With res and cap nominal at ss the margins of codes 15, 16, 47 and
       48 are −0.13 mV to 0.76 mV with the references merged. At ss with
       res and cap high codes 16 and 47 fail with capacitance only and the
       gain error is +2.84 %, both listed misses. *planned*: the
       cdac's repair and the ``gain_error`` row on the block.
   * - L3
     - The comparator's decision is mostly a fixed delay, 0.80 ns at 300 mV
       and 1.27 ns at 1 mV at ss, so six decisions take 5.94 ns of 11.06 ns
       against 5.4 ns in the plan.
     - moderate
     - Fixed: the sizing's decks carry the junctions of the generators'
       finger rule and a wiring table per node, and with them the search
       chooses a 4 × 4 / 0.5 µm latch input pair for the 4 × 2 / 1 µm one;
       the equaliser is drawn as five fingers and the cross pairs get
       dummies. The extracted decision at 1 mV is 0.63 ns, 0.85 ns and
       0.46 ns at tt, ss and ff, within 4 % of the sizing's.
     - *now*: ``tclsh sizing/wiring.tcl`` in ``make check`` (junctions
       equal, wiring within 30 %, decision at ss within 10 % of the
       extracted cell); the ``decision_time`` row; ``make loop``, whose
       stalled frame takes 10.47 ns at tt and 11.37 ns at ss in form ``c``
       (the comparator chapter). *planned*: the ``conversion_time`` row on
       the block.
   * - L4
     - The equaliser's pulse generator carries 10 fF to 16 fF of wiring on
       each of d1, d2, d3 and eq against about 2 fF of gate load. On the
       extracted cell the pulse lasted 1.1 ns at ss and ran past the 0.75 ns
       window, so the preamplifier reached a quarter LSB after 1.51 ns and
       the next decision came 1.14 ns after the window.
     - serious
     - Partly fixed: the chain is sized with that wiring (3 / 1.5 µm
       inverters, a NOR of 12 / 4 µm), which gives 0.28 ns at ss and a
       quarter LSB at the window's end on the extracted cell. Without the
       wiring, on the schematic, the pulse lasts under 0.1 ns and the
       decision after a full-scale step takes the wrong sign. Not fixed yet:
       the pulse generator drawn with its n and p devices joined locally, so
       that its devices and not its wiring set the pulse.
     - *now*: the recovery check of ``sizing/wiring.tcl`` on the extracted
       cell, and of the sizing's decks, a listed miss there. *planned*: the
       pulse generator's layout.

Review of the block plan
------------------------

A review of the plan for the conversion loop, its repairs and the block's
layout found B1 to B5. B3 to B5 concern the benches of the loop. B1 and B2
are taken up with the loop on the extracted cells. B6 came from a later
reading of the loop's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The sampling gate settles a 0.6 V step to a quarter LSB per plate,
       but the plates step in opposite directions, so a code 16 frame after
       code 63 keeps about 6.5 mV of the old input, and a 16 C0 settling
       check cannot tell a strap that keeps code 16 from one that loses it.
     - serious
     - Not fixed yet: the gate is to be sized for a quarter LSB of
       differential error after a full-scale step, and the repair judged by
       the loop at ss with the cdac's resistance, with the margin of every
       decision recorded.
     - *now*: ``make loop``, whose first residue of the code 16 frame shows
       what the code 63 frame leaves: +3.0 mV to +7.9 mV at ss with res and
       cap nominal, +5.8 mV to +13.2 mV at ss with res and cap high, and
       under 0.4 mV at tt. *planned*: the cdac's repair.
   * - B2
     - A block signed off with capacitance-only extraction passes
       ``carry_codes`` and ``conversion_time`` at ss while its resistance
       breaks code 16, and a resistive 13-frame run would take about 52
       minutes per corner.
     - serious
     - CI keeps "c" for the block. One conversion at ss on the block's
       extraction with its signal and reference resistance is run and
       recorded, and both rows stay pending until it passes.
     - *now*: ``make loop`` on the cells, where the forms differ as B2
       expects at ss with res and cap nominal (every carry code right in
       ``c``, four wrong in ``rc``); a fourteen-frame ``rc`` run took 28 to
       33 minutes on one core while five other runs shared the machine. The
       locked pending row ``unbuilt:check:resistive_conversion``.
       *planned*: the recorded resistive run of the block.
   * - B3
     - CI took 44 min 26 s on two cores at review, and three corners of a
       13-frame conversion at a 5 ps step and the offset samples of an rc
       comparator would not fit the hour.
     - serious
     - The remaining time is split among the new benches before they are
       written, the offset bench is made faster, and the conversion bench's
       time step is chosen for a few minutes a run and checked once against
       a 5 ps run. The comparator stays capacitance-only.
     - *now*: the CI time table of the sign-off chapter, timed on a fresh
       clone on two cores, and the time-step check recorded in the back-end
       chapter.
   * - B4
     - On the mid-scale threshold the residue is the block's own offset and
       resolves in about 1.5 ns, so no frame reaches the time limit, and a
       comparator that answers just after the limit could be stored as a
       second decision.
     - serious
     - The bench also prints a stalled frame (hold, time limit and five of
       the run's slowest cycles), and the limit is set so that it fits 12 ns
       at ss. A model test has the comparator answer 0.1 ns after the limit.
     - *now*: ``conv_ns`` of ``benches/conversion.sp`` (a 2 ns limit; the
       stalled frame is 11.00 ns at ss on the block's schematic, against
       9.12 ns for the slowest frame converted) and ``sar-3``.
   * - B5
     - A code 0 or 63 frame after a mid-range frame keeps part of its input
       step, so a sampled gain taken from it reads low, and a second
       computation at tt compares with a hand value that is zero by
       construction.
     - serious
     - The sampled gain comes from the first frame and a code 0 frame after
       another code 0 frame, and the second computation is made at ff.
     - *now*: ``gain_error_pct`` of ``benches/conversion.sp`` (frames 0 and
       7) and the second computation at ff in the back-end chapter.
   * - B6
     - The figures assume ideal inputs and references and 20 ps edges; the
       extracted cells fail with standard-cell drive, source resistance or
       a 150 mV kickback residue.
     - serious
     - Not fixed yet.
     - *now*: the port tables; pending ``kickback``, ``carry_codes`` and
       crossing rows.

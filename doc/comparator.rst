Comparator
==========

The comparator resolves the sign of the differential top-plate voltage of the
CDAC once per SAR cycle. It is the diode-loaded common-source preamplifier of
"Design of a hybrid SAR-cyclic ADC with gain-error calibration" (section
II.C, equation 8) followed by a StrongARM latch with a PMOS input pair and two
non-inverting output buffers. The preamplifier isolates the top plates from
the latch and amplifies the residue by gm1/(gm2 + gmb2) before the latch
regenerates.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - top plates of the two CDAC sides, common mode 0.9 V
   * - clkc
     - in
     - high to compare, low to reset
   * - outp, outn
     - out
     - both low during reset; outp rises when inp is above inn
   * - ibias
     - in
     - 10 µA drawn out of the pin
   * - vdd, vss
     - supply
     -

Circuit
-------

The bias mirror ``mirror_p`` copies the 10 µA of ibias into an nfet_01v8
diode, and the tail of the preamplifier mirrors that diode ten times, which
gives 100 µA. The input pair is the primitive ``pair_cc``. Each of its drains
(da, db) is loaded by an nfet_01v8 whose drain and gate are on vdd, so the
output sits one load Vgs below vdd (0.50 V at ss, 0.69 V at tt and 0.88 V
at ff) and the load's body effect lowers the gain.

The latch is clocked by clkb, the inverse of clkc. While clkc is low the four
reset switches hold xa, xb, la and lb at vss and the latch tail is off. When
clkc rises, the lvt input pair (gates on da and db) charges xa and xb from the
latch tail node lt, the PMOS cross pair passes that charge on to la and lb,
and the NMOS cross pair regenerates. The side whose preamplifier output is
lower wins, so la rises when inp is above inn. Each latch node drives a
buffer of two inverters. The first inverter is skewed towards a high
threshold (pfet 2 µm, nfet 0.42 µm), so the common rise of la and lb at the
start of a decision never reaches it and outp and outn stay low in reset.

The equaliser is an nfet between da and db. Its gate pulse starts when clkc
falls and lasts three inverter delays of the long-channel delay chain (NOR of
clkc and the chain's output), about 0.2 ns at tt and 0.3 ns at ss. It removes
the previous decision's steering of the preamplifier at the start of each
settling window, so the next residue starts from zero (finding K1).

Sizes
-----

``tclsh sizing/size.tcl`` writes every size into ``netlist/comparator.spice``
and ``build/sizes.tcl``. The input pair and the tail current come from the
preamplifier budget of the sizing chapter. The latch input device, the loads,
the cross pair and the recovery remedy come from the simulated choice below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - Fingers × W / L (µm)
   * - input pair (``pair_cc``), each side
     - nfet_01v8
     - 8 × 5.35 / 0.35
   * - tail, bias diode
     - nfet_01v8
     - 10 × 4 / 1, 1 × 4 / 1
   * - bias mirror (``mirror_p``), each device
     - pfet_01v8
     - 4 × 1.5 / 3.5
   * - loads, each side
     - nfet_01v8
     - 4 × 1.25 / 2
   * - equaliser
     - nfet_01v8
     - 8 / 0.15
   * - latch tail
     - pfet_01v8
     - 2 × 4 / 0.15
   * - latch input pair, each side
     - pfet_01v8_lvt
     - 4 × 2 / 1
   * - PMOS cross pair, each side
     - pfet_01v8
     - 6 / 0.15
   * - NMOS cross pair, each side
     - nfet_01v8
     - 2 / 0.15
   * - reset switches
     - nfet_01v8
     - 1 / 0.15
   * - clock inverter
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 1 / 0.15
   * - delay chain, three inverters
     - pfet_01v8, nfet_01v8
     - 1 / 0.25, 0.5 / 0.25
   * - equaliser NOR
     - pfet_01v8, nfet_01v8
     - 6 / 0.15, 1 / 0.15
   * - buffer, first inverter
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 0.42 / 0.15
   * - buffer, second inverter
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 1 / 0.15

The tail, the loads and the latch input pair have off dummies at their row
ends, listed in the netlist. The cross pairs share their gate fingers with
each other and sit inside the mirrored latch block without dummies.

Choice of latch, loads and remedy
---------------------------------

The sizing simulates each candidate of ``size::comparator_candidates`` with
the chosen input pair and bias mirror, in stages, cheapest first:

#. operating points at tt, ss and ff and at the crossings (ss and ff at
   −40 °C and 125 °C with 1.62 V): the saturation margin Vds − Vdsat of the
   tail, both input devices and the mirror output, the overdrive Vsg − \|Vth\|
   of the latch input pair with the latch decided, the gain from two
   operating points at ±1 mV, the output level and the buffer threshold;
#. transients: the recovery at ss, the decision at 1 mV at every corner and
   crossing, and the kickback on floating 2.2 pF plates over six comparisons
   at tt, ss, ff and at ss with 1.5 V;
#. offset shares at ss from planted threshold shifts.

The assertions hold at tt, ss and ff. The crossings are reported only.

.. list-table::
   :header-rows: 1

   * - Assertion
     - Limit
   * - saturation margin of every saturated device
     - ≥ 50 mV
   * - overdrive of the latch input pair
     - ≥ 0.2 V
   * - recovery to a quarter LSB times the gain, right sign at the window's end
     - ≤ 0.75 ns window
   * - six cycles of decision, 0.24 ns of logic and the window, at ss
     - ≤ 12 ns
   * - decision at 1 mV
     - ≤ 1.5 ns
   * - kickback, either plate
     - ≤ 1.5 mV
   * - lowest preamplifier output during reset above the tail node plus Vdsat
     - ≥ 0 mV
   * - buffer threshold above the common rise of la and lb
     - ≥ 100 mV
   * - total offset σ from the shares
     - ≤ 2.1 mV
   * - systematic offset
     - < 0.5 mV

The kickback limit keeps 0.5 mV of the 2 mV kickback row for the DAC, the
sampling switches and the wiring of the top cell, which are not present in
this run.

``tclsh sizing/size.tcl`` evaluates only the named choice
(``size::comparator_choice``). ``tclsh sizing/size.tcl -candidates all``
evaluates every candidate and fails unless the named choice is the first
that meets every assertion. The table below is from that run; a dash marks a
stage that did not run because an earlier one failed.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Latch input pair
     - Loads
     - Equaliser
     - Least overdrive
     - Least margin
     - Gain tt / ss
     - Recovery at ss
     - Kickback, largest
     - Offset σ
     - Energy at tt
     - Fails
   * - ``first``
     - pfet_01v8 4 × 6.3 / 0.5
     - 4 × 3.55 / 0.5
     - no
     - −166 mV
     - 72 mV
     - 1.16 / 1.12
     - never
     - 0.24 mV
     - 2.73 mV
     - 2.97 pJ
     - overdrive, recovery, decision, offset
   * - ``short``
     - pfet_01v8 4 × 1 / 0.15
     - 4 × 0.42 / 0.5
     - no
     - 214 mV
     - 68 mV
     - 3.23 / 3.29
     - 0.616 ns
     - 0.30 mV
     - 4.47 mV
     - 3.71 pJ
     - offset (loads 2.70 mV)
   * - ``lvt``
     - pfet_01v8_lvt 4 × 2 / 0.5
     - 4 × 3.55 / 0.5
     - no
     - 472 mV
     - 72 mV
     - 1.16 / 1.12
     - wrong sign
     - 0.34 mV
     - 5.20 mV
     - 3.96 pJ
     - recovery, offset
   * - ``long``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - no
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - wrong sign
     - 0.63 mV
     - 2.71 mV
     - 3.93 pJ
     - recovery, offset
   * - ``equalised``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - yes
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.551 ns
     - 0.86 mV
     - 2.71 mV
     - 4.07 pJ
     - offset (cross pair 1.73 mV)
   * - ``wide``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 2 / 2
     - yes
     - 599 mV
     - 70 mV
     - 2.74 / 2.74
     - 0.896 ns
     - 0.36 mV
     - 3.02 mV
     - 4.01 pJ
     - recovery, offset
   * - ``matched`` (chosen)
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 590 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.608 ns
     - 1.47 mV (ss, 1.5 V)
     - 2.06 mV
     - 4.52 pJ
     - none
   * - ``gain``
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1 / 2
     - yes
     - 620 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.796 ns
     - 2.50 mV (ss, 1.5 V)
     - 2.02 mV
     - 4.58 pJ
     - recovery, kickback, reset room
   * - ``large``
     - pfet_01v8_lvt 4 × 3 / 1, cross pair 8 µm
     - 4 × 1 / 2
     - yes
     - 592 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.905 ns
     - 3.29 mV (ss, 1.5 V)
     - 1.86 mV
     - 4.92 pJ
     - recovery, kickback, reset room

Overdrive and margin are the least at tt, ss and ff. Recovery is the time to
a quarter LSB times the gain after the residue step; "wrong sign" means the
second decision at the end of the 0.75 ns window picked the wrong output. The
kickback is the largest over tt, ss, ff and ss at 1.5 V. Energy is over six
comparisons at tt, from vdd including the bias.

The first candidate is the plan's first estimate (finding C1): the latch
input pair never turns on. The short pfet_01v8 pair reaches 0.2 V of
overdrive only narrowly at ff and its small loads bring a large load share.
The lvt pair with the first-estimate loads has a gain near 1.15 (finding C2)
and does not recover in the window (finding K1), nor do the 2 µm loads
without the equaliser. With the equaliser and a small latch, the PMOS cross
pair dominates the offset (finding K3).

Headroom
--------

Saturation margins (Vds − Vdsat) and the latch overdrive of the chosen sizes
from the operating points of ``tclsh sizing/size.tcl`` (clkc high, latch
decided, inputs at 0.9 V). The crossings are reported, not asserted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - Input pair
     - Mirror output
     - Latch overdrive
     - Output level
     - Gain
   * - tt
     - 75 mV
     - 418 mV
     - 719 mV
     - 684 mV
     - 0.691 V
     - 3.53
   * - ss, 125 °C, 1.62 V
     - 68 mV
     - 172 mV
     - 496 mV
     - 769 mV
     - 0.500 V
     - 3.54
   * - ff, −40 °C, 1.98 V
     - 81 mV
     - 642 mV
     - 936 mV
     - 590 mV
     - 0.879 V
     - 3.31
   * - ss, −40 °C, 1.62 V
     - 47 mV
     - 323 mV
     - 530 mV
     - 431 mV
     - 0.529 V
     - 3.30
   * - ff, −40 °C, 1.62 V
     - 78 mV
     - 336 mV
     - 576 mV
     - 570 mV
     - 0.571 V
     - 3.22
   * - ff, 125 °C, 1.62 V
     - 102 mV
     - 192 mV
     - 547 mV
     - 894 mV
     - 0.548 V
     - 3.44

The tail has 47 mV at ss, −40 °C, 3 mV short of the rule that holds at the
three specification corners. During the six comparisons of the kickback run
the lowest preamplifier output stays 271 mV (tt), 29 mV (ss) and 490 mV (ff)
above the tail node plus the input pair's Vdsat (finding K2).

Recovery and cycle time
-----------------------

The recovery run at ss holds a full-scale input (0.6 V differential) through
the first decision, then steps the input to −0.5 LSB as clkc falls. The
preamplifier output crosses zero 0.245 ns after the step and is within a
quarter LSB times the gain of its final value after 0.608 ns, inside the
0.75 ns window. The second decision, started at the window's end, picks outn
after 0.755 ns, so six cycles take 6 × (0.755 + 0.24 + 0.75) = 10.5 ns at
ss. Without the equaliser the same loads need 1.55 ns to reach the quarter
LSB.

Kickback
--------

Each plate is 2.2 pF, sampled at 0.9 V ± 0.25 mV and left floating while
clkc runs six comparisons of 1 ns high and 0.8 ns low. The figure is the
largest deviation of either plate from its sampled value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kickback
   * - tt
     - 0.73 mV
   * - ss
     - 0.95 mV
   * - ff
     - 0.76 mV
   * - ss at 1.5 V
     - 1.47 mV

The sizing holds 0.5 mV of the 2 mV row for the DAC and wiring, so the
assertion is 1.5 mV at tt, ss and ff. The 1.5 V figure is reported for the
stretch supply.

The figure was checked once by a second method at ss: with both inputs held
by voltage sources instead of floating plates, the largest excursion of the
charge drawn from either source over the same six comparisons, divided by
2.2 pF, is 0.964 mV against 0.942 mV on the floating plate (a run of the
sizing's kickback deck with the sampling switches replaced by sources, made
once and not part of CI).

Offset
------

Each contributor's share is its input-referred sensitivity times the kit's
σ of the threshold difference of that group. The sensitivity is found at ss
by bisection of the switching point with the threshold of one device of the
group shifted by 10 mV. An instance's delvto in ngspice holds the kit's own
corner and mismatch shift, and ``alter`` replaces it, so the shift is added
to the value read back from the instance. The σ of each group is
√2·A·f/√(W·L·m) with the kit's A (3.356 mV·µm for nfet_01v8, 5.856 mV·µm for
pfet_01v8, 10.89 mV·µm for pfet_01v8_lvt) and, for nfet_01v8, the kit's
geometry factor f.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Devices, each side
     - σ(ΔVth)
     - Sensitivity
     - Share
   * - input pair
     - 8 × 5.35 / 0.35 nfet_01v8
     - 1.498 mV
     - 0.996
     - 1.492 mV
   * - loads
     - 4 × 1.25 / 2 nfet_01v8
     - 1.822 mV
     - 0.217
     - 0.395 mV
   * - latch input pair
     - 4 × 2 / 1 pfet_01v8_lvt
     - 5.445 mV
     - 0.164
     - 0.893 mV
   * - PMOS cross pair
     - 6 / 0.15 pfet_01v8
     - 8.730 mV
     - 0.092
     - 0.806 mV
   * - NMOS cross pair
     - 2 / 0.15 nfet_01v8
     - 15.851 mV
     - 0.041
     - 0.650 mV
   * - total
     -
     -
     -
     - 2.062 mV

The systematic offset of the schematic is −0.007 mV. A 40-sample Monte Carlo
of the whole comparator at ss on the schematic (``signoff sim
signoff/sar_backend.toml offset --corner ss --schematic --samples 40``, the
offset bench on each sample) gives σ 2.14 mV and a mean of −0.01 mV, 4 %
above the shares' total. The same run at 1.5 V gives σ 2.21 mV.

The latch shares are far below their gm-ratio referral: a 10 mV shift of one
latch input device moves the input-referred offset by 1.64 mV, although the
preamplifier gain is 3.5.

Buffer threshold
----------------

The threshold is the input voltage of the first buffer inverter with its
input tied to its output, and the common rise is the highest value of the
lower of la and lb during the six comparisons of the kickback run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common rise
     - Threshold
     - Room
   * - tt
     - 0.745 V
     - 0.928 V
     - 183 mV
   * - ss
     - 0.715 V
     - 0.910 V
     - 195 mV
   * - ff
     - 0.780 V
     - 0.979 V
     - 199 mV

The sizing asserts at least 100 mV of room at the three corners (finding S4).

Hand model
----------

The hand model of the sizing chapter gave a preamplifier gain of 2.34 with
the first-estimate loads, where simulation gave 1.15 (finding C2). The
mended model takes the load's conductance at its source as gms = n·gm, with
gm read from an ngspice sweep of the load device at its own length with its
source at 0.7 V (the output level) and its current per square, and n from
the same sweep's subthreshold slope. For the chosen sizes it gives a gain of
3.42 at tt against 3.53 simulated. The output node's capacitance (the latch
gate, the load's gate to source and the pair's overlap, 114 fF) over gms
gives τ = 0.371 ns, so the quarter-LSB settling after the zero crossing takes
τ·ln 2 = 0.257 ns against 0.232 ns simulated at tt. ``tests/comparator.test``
(``comparator-32`` and ``comparator-33``) holds both within 15 %.

The operating-point deck also runs an AC analysis with the latch in reset,
as in the settling window. It gives the same gain (3.53 at tt, 3.54 at ss,
3.31 at ff) and a bandwidth of 618 MHz at tt, 474 MHz at ss and 784 MHz at
ff, a time constant of 0.26 ns at tt. It is shorter than the hand τ because
the latch input pair is off in reset, while the hand capacitance counts its
gate as in saturation.

Benches
-------

``benches/offset.sp`` prints ``offset_mv``. At the 0.9 V input common mode it
bisects the differential input over ±100 mV with ``alterparam`` and
``reset`` to below 0.5 mV (nine steps). Each step runs two 4 ns clkc cycles
and reads the second decision. It then ramps the input by 0.1 mV per cycle
from 0.5 mV below that point to 0.5 mV above and back (21 cycles in one
transient, after one cycle that is not read). The offset is the mean of the
upward and downward switching points. The search leaves the threshold within
0.2 mV of its result, and in 40 samples at ss at each of 1.62 V and 1.5 V
every switching point fell within 0.2 mV of it, so the ramp has 0.3 mV to
spare at both ends.

The first decision after the operating point and every later one, which
follows an equaliser pulse, have different thresholds on the extracted cell.
In one sample at ss the preamplifier's differential output 2 ns after the
pulse was 7.2 mV against 10.4 mV at the operating point for the same input,
about 1.2 mV input-referred, and at 1.5 V the gap exceeded 1 mV in five of
40 samples when the bisection read the first decision. Both the search and
the ramp therefore read decisions that follow a pulse. A search that ran off
an end of the range prints that end (±100 mV), and a ramp without both
switching points prints 999 mV, so the row fails instead of the run being
void.

The clkc period is 4 ns with a 2 ns low phase, because the extracted cell's
threshold depends on how long the reset lasts. One sample at ss read
1.52 mV with 3 ns low, 1.81 mV with 2 ns, 2.69 mV with 1.5 ns and 7.86 mV
with 1 ns. The 1.96 ns high phase is kept as well, because near the
threshold a decision at 1.5 V takes up to 1.8 ns. A largest time step of
30 ps or 50 ps instead of 20 ps moved some samples by up to one ramp step.

``benches/decision.sp`` prints ``tdec_outp_ns``, ``tdec_outn_ns`` and their
larger value ``tdec_ns``. It runs +1 mV and −1 mV at the 0.9 V common mode
with clkc low for 2 ns first, and times clkc at 50 % to the correct output at
50 %. When the other output passes 50 % in that cycle, or the correct one
never does, it prints 99 ns.

Both decks drive each output into 10 fF. ``tclsh benches/run.tcl`` runs
either deck outside ``signoff`` on the schematic or any netlist, at a corner,
with an optional mismatch seed, and fails on any ngspice error or missing
figure. ``tests/benches.test`` plants ±3 mV and ±150 mV in series with the
input and reads them back, and plants stuck and swapped outputs. It also
moves the threshold by 0.8 mV after the search, past the ramp's reach, which
must print 999 mV.

Layout
------

``layout/comparator.tcl`` draws the cell from ``build/sizes.tcl``
(46.6 µm by 70.3 µm). From the bottom, the ``mirror_p`` instance and the tail
row (bias diode at its right end), the ``pair_cc`` instance with the
equaliser logic beside it in its own n-well ring, the loads and the
equaliser, and on top the latch. Everything sits inside one substrate ring
on vss. The ports are labelled on metal3 at the cell's edge: inp, inn, ibias
and clkc at the bottom, outp and outn at the top, and vdd and vss on rings.

The latch block is drawn once for the A half and mirrored about the cell's
vertical axis onto the B half, net for net. Its input row holds the A device
left and the B device right, each as two-finger units with the drain in the
middle and lt outside, and lt diffusion with an off dummy at both row ends,
so xa and xb have equal drain area. Above it the PMOS cross pair shares its
gate fingers with the NMOS cross pair, and the latch tail shares its clkb
fingers with the reset switches; the buffers sit outside. The clock
inverter is split into two mirrored halves inside the block, so clkb is local
to both. The only shapes without a mirror image are where la and lb cross the
axis: la runs one track above lb over the same length, and each has a clkb
track on its far side. The loads are A left and B right with equal wiring,
and mirrored partners of the preamplifier share a routing level.

An earlier version of the layout passed DRC and LVS but had an extracted
offset of +15 mV at ss and a decision time of 2.1 ns, from unequal wiring and
junction capacitance on xa and xb (the lt diffusion of an ABBA input row put
xa at both row ends) and long latch nets. With the mirrored block the
extracted offset at ss is +0.045 mV with capacitance only and −0.045 mV with
resistance, one bench step from zero. The decision takes 1.27 ns at ss on
the capacitance-only netlist, against 0.89 ns on the schematic. Without any
wiring capacitance the extracted cell still takes 1.04 ns, because the
schematic carries no junction capacitance; la and lb (3.9 fF of wiring each)
cost the most of what remains.

``make check-layout`` finds the 12 dummies and 5 rings that
``comparator::plan`` lists, including those of the two instances.
``tests/comparator_layout.test`` checks that the latch lines of each pair are
mirror images and that every row has its planned dummies.

Sign-off figures
----------------

The figures below are from ``signoff run signoff/sar_backend.toml`` in
``.ci/run`` on a fresh clone of commit 2d10220, confined to two cores.
The comparator is extracted with capacitance only
(``parasitics = "c"``). With resistance the extracted cell holds about
2,800 resistors (1,700 of them on vss, mostly in the ``pair_cc`` ring), and
one offset sample at ss takes about 3.3 minutes against 15 s, so the 120
samples of the two offset rows and the ``half_input_w`` fault would take
several hours on two cores. On one sample the rc netlist gave an offset of
−0.045 mV and a decision time of 1.36 ns at ss against +0.045 mV and
1.27 ns with capacitance only.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
   * - ``offset``, 40 samples
     - ss
     - mean −0.71 mV, σ 2.37 mV, mean − 3σ −7.83 mV, mean + 3σ +6.40 mV
     - within ±9 mV
   * - ``decision_time`` (outp, outn)
     - tt
     - 0.989 ns, 0.988 ns
     - ≤ 1.5 ns
   * -
     - ss
     - 1.271 ns, 1.269 ns
     - ≤ 1.5 ns
   * -
     - ff
     - 0.759 ns, 0.759 ns
     - ≤ 1.5 ns
   * - ``offset_1v5`` (stretch), 40 samples
     - ss at 1.5 V
     - mean −0.77 mV, σ 2.58 mV, mean − 3σ −8.51 mV, mean + 3σ +6.98 mV
     - within ±9 mV

The σ on the extracted cell is 11 % above the schematic Monte Carlo (2.14 mV)
and 15 % above the sum of the shares (2.06 mV). The row passes with 1.2 mV
to spare, which is less than the plan's target of σ ≤ 2.1 mV with a
systematic offset below 0.5 mV would give. Both faults of the comparator are
caught in the same run: ``half_input_w`` fails the ``offset`` row and
``short_outputs`` fails LVS with outp and outn shorted.

Back end
========

The block ``sar_backend`` is the 6-bit back end itself: the ``cdac`` of both
sides and the ``comparator``, whose inputs are the two top plates. The SAR
sequencing logic is not part of the block. In the benches it is an XSPICE
digital model, ``benches/sar_logic.spice``, which reads outp and outn and
drives clkc and the ten controls. The block is not laid out yet, so its rows
run on its schematic, ``netlist/sar_backend.spice``.

The last column gives the drive under which the chapter's figures hold, and
the load that each input presents in the extracted cells of the CI run on
05a2d9c: the gates that the pin drives and its wiring, the capacitance of the
pin's net to every other net.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 48

   * - Port
     - Direction
     - Description
     - Drive and load
   * - vinp, vinn
     - in
     - differential input, sampled on the top plates while sample is high
     - ideal sources, stepped in 0.1 ns as sampling starts; each loads its
       source with its top plate (32 C0, 4.79 pF, and the plate's
       parasitic) through the sampling gate, and with 15.6 fF of wiring.
       Through 100 Ω per input the plates settle less in the 8 ns of
       sampling, and more codes read wrong at tt and ss
   * - sample
     - in
     - high during sampling; the complement is made inside
     - 20 ps edges, high for the first 8 ns of each 20 ns frame; loads with
       one inverter per side (nfet 2 µm, pfet 4 µm, L 0.15 µm) and 99 fF
       of wiring
   * - clkc
     - in
     - comparator clock from the SAR logic, high to compare
     - the SAR model's 20 ps ramps; loads with nfet gates of 8.5 µm and
       pfet gates of 21 µm in all, at L 0.15 µm, and 20.1 fF of wiring
   * - ctlp[4:0], ctln[4:0]
     - in
     - decision of step 5 − k, held to the end of the frame: ctlp[k] high
       means the vinp side was higher
     - the SAR model's 20 ps ramps; the cdac's sizing assumes 50 ps. Each
       of ctlp[4:1] and ctln[4:1] loads with two driver inverters (nfet
       2.5 µm, pfet 5 µm, L 0.15 µm) and 51 fF to 63 fF of wiring,
       ctlp[0] and ctln[0] with one inverter and 4.2 fF. From standard
       cells, whose edges into this load are slower, the DAC settles less
       in the window and more codes read wrong at tt and ss
   * - outp, outn
     - out
     - buffered comparator decisions, both low during reset, outp high when
       the vinp side is higher
     - 10 fF on each
   * - vrefp, vrefn
     - in
     - DAC references, vrefp 0.641 V and vrefn at vss for 1.2 Vpp
     - ideal sources; each feeds 72 switch fingers (nfet 5 µm) and
       233 fF (vrefp) or 252 fF (vrefn) of wiring. A source resistance adds
       to that of the references' wiring, which already leaves the 16 C0
       step unsettled in the window (form ``rc`` below)
   * - ibias
     - in
     - bias current, 10 µA drawn out of the pin
     - an ideal 10 µA sink
   * - vdd, vss
     - supply
     -
     - ideal sources

A code is read as 32·b5 + 16·b4 + … + b0, where b5 is the first decision and
a bit is 1 when the vinp side was higher. Code c covers the differential
input from (c − 32) LSB to (c − 31) LSB, with an LSB of 18.75 mV, so the
mid-scale threshold is at 0 V and the centre of code c is at (c − 31.5) LSB.

SAR model
---------

Sampling ends on the falling edge of sample. After the hold delay the model
raises clkc. When outp or outn passes vdd/2 it stores the bit, and one logic
delay later it raises ctlp[5 − s] or ctln[5 − s] of step s and lowers clkc.
It raises clkc again one window after clkc fell, and stops after the sixth
decision, which sets no control. A high level on sample resets every stored
decision, clkc and the controls, so a rising edge of sample in the middle of a
conversion ends it.

Each step is gated by its own enable, which is high only from the rise of
clkc for that step to its decision. A comparator that answers after its step
has ended is therefore never stored as a second decision, and exactly one
control of each step is raised. When neither output has risen within the
time limit of clkc rising, the model stores the fixed bit and goes on.

.. list-table:: Timing of the SAR model, the same at every corner
   :header-rows: 1

   * - Parameter
     - Value
     - Between
   * - hold
     - 0.15 ns
     - sample falling to the first clkc rising
   * - logic
     - 0.24 ns
     - a comparator output at vdd/2 to its control and to clkc falling
   * - window
     - 0.75 ns
     - clkc falling to clkc rising
   * - time_limit
     - 2 ns
     - clkc rising to the fixed bit
   * - fixed bit
     - 1
     - stored after the time limit, as if the vinp side were higher

The logic delay is the plan's figure at ss, used at every corner, so the
model is never faster than a real implementation. Every XSPICE delay is set
explicitly. Each gate takes 1 ps, and the buffers that set the hold, the
logic delay and the window take off the gate delays and half the 20 ps output
ramp of their paths, so each delay holds between the 50 % points of the
analog edges.
The first clkc starts on the falling edge of sample rather than on its level,
because the operating point sees sample at 0 V in its first iteration, before
any digital delay is in force. The time limit is timed by a 1 pF capacitor
that a constant current charges to vdd/2 in 2 ns while clkc is requested and
that a switch clears otherwise. A delay buffer of 2 ns was used first, but in
a run with an ideal block its pending rise outlived the fall of its input and
stored a fixed bit in the next frame. The cause inside ngspice was not found.

``tests/sar.test`` runs the model in an ideal loop (a capacitor DAC switched
by behavioural sources and a latched behavioural comparator):

.. list-table::
   :header-rows: 1

   * - Test
     - Case
   * - ``sar-1``
     - the centre of each of the 64 codes converts to that code
   * - ``sar-2``
     - a comparator that never decides gives the fixed bits (code 63), clkc
       rises six times and the conversion ends
   * - ``sar-3``
     - a comparator that answers outn 0.1 ns after the limit leaves exactly
       one control per step, the fixed one
   * - ``sar-4``
     - sample rising in step 4 clears clkc and every control within the
       logic delay, and the next frame converts its own input
   * - ``sar-5``
     - hold, logic, window and limit measured within 5 ps (10 ps for the
       limit), at the default values and at other ones
   * - ``sar-6`` to ``sar-9``
     - garbled or missing printed codes and waveforms, an edge that never
       came and an unknown subcircuit fail

Conversion bench
----------------

``benches/conversion.sp`` converts fourteen frames of 20 ns, with sample
high for the first 8 ns of each. The input steps to the centre of the next
code as each frame's sampling starts. Every carry-code frame follows a frame
at the far end of the range, so the sampling gate must settle a step of up to
1.2 V on the differential input (design review S1). The mid-scale frame sits
exactly on the threshold. No frame skips its conversion.

.. list-table:: Frames
   :header-rows: 1

   * - Frame
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
   * - Code
     - 63
     - 15
     - 63
     - 16
     - 63
     - 31
     - 0
     - 0
     - 32
     - 0
     - 47
     - 0
     - 48
     - threshold

Frame 0 starts from the operating point, with the input already at its
level. The decision instants are read from the model's done lines, as the end
of the frame less the time each line stays high, so a step that never decides
gives the end of the frame instead of a failed measurement. The residue of a
step is v(topp) − v(topn) 20 ps before clkc rises for it. For the first step
it is read 20 ps before the first decision instead, because the first clkc
rises 0.15 ns after sample falls, while the sampling gates are still opening
(about 0.3 ns at ss).

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``carry_errors``
     - wrong codes among the frames of codes 15, 16, 31, 32, 47 and 48
   * - ``carry_margin_mv``
     - the least residue in the carry frames, each signed by the bit that
       the code wants, over the decisions up to the first wrong one
   * - ``conv_ns``
     - the larger of the slowest frame (sample falling to the sixth
       decision) and a stalled frame: hold, time limit and the run's five
       slowest cycles, a cycle being the time from one decision to the next
       (design review B4)
   * - ``gain_error_pct``
     - the 16 C0 step over the sampled gain, against 16 LSB (design review
       S5, B5)
   * - ``energy_pj``
     - the charge drawn from vdd, vrefp and vrefn in frames 1 to 13, each
       times its voltage, over 13 frames; printed with its parts
       ``energy_vdd_pj``, ``energy_vrefp_pj`` and ``energy_vrefn_pj``

The sampled gain is the difference of the held residues of frame 0 (code 63)
and frame 7 (code 0, after another code 0) over their input difference of
63 LSB. Neither frame follows a mid-range frame, so neither keeps part of an
input step (design review B5). The 16 C0 step is the change of the residue
from the first decision to the second, averaged over the same two frames,
one step down and one up. The input sources are left out of the energy.

For every frame the bench also echoes the code in and out, the six decision
instants from the falling edge of sample, and the six residues. The frames
sit between ``frames begin`` and ``frames end`` lines in two blocks, the
input source and the code list, which ``make loop`` writes for other frames.

The transient runs with a largest step of 20 ps.

Kickback bench
--------------

``benches/kickback.sp`` samples +0.5 mV and then, after a reset, −0.5 mV.
The model runs clkc through six comparisons as in a conversion, while the
block's controls stay low. The first clkc waits 1 ns after sample falls, so
the sampling gates are open when the held values are read, 10 ps before it.
``kick_mv`` is the largest deviation of either top plate from its held value
from there to one logic delay and one window after the sixth decision, where
a seventh clkc would rise (design review R6).

The bench's figures are for a residue of ±0.5 mV, the smallest of a
conversion, held through the six comparisons. The first decisions of a
conversion see residues of hundreds of millivolts. With a residue of 150 mV
held through the six decisions, the extracted cdac with its resistance and
the extracted comparator exceed the 2 mV row at ff (1.98 V, −40 °C, res and
cap low), so the row fails on the cells for the residues of a conversion.

Figures on the schematic
------------------------

The block's rows run on its schematic, which holds the hand-written netlists
of the cdac and the comparator and no wiring. The figures below are from
``signoff run`` in ``.ci/run`` on a fresh clone of commit 60d315e, confined to
two cores. The rows themselves stay pending until the block is laid out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``carry_errors``
     - 0
     - 2 (codes 16 and 47 read 17 and 46)
     - 0
     - 0, at tt and ss
   * - ``carry_margin_mv``
     - 0.52 mV
     - −6.27 mV
     - 1.24 mV
     -
   * - ``gain_error_pct``
     - +3.80 %
     - +4.35 %
     - +3.60 %
     - within ±2 %
   * - sampled gain
     - 1.0143
     - 1.0153
     - 1.0148
     -
   * - ``conv_ns``, stalled frame
     - 9.22 ns
     - 9.85 ns
     - 8.69 ns
     - at most 12 ns
   * - slowest frame converted
     - 7.46 ns
     - 8.03 ns
     - 7.04 ns
     -
   * - ``energy_pj`` (vdd, vrefp)
     - 11.92 pJ (10.04, 1.87)
     - 10.79 pJ (8.77, 2.02)
     - 13.37 pJ (11.56, 1.81)
     - at most 1.0 pJ, at tt, stretch
   * - ``kick_mv``
     - 0.68 mV
     - 1.09 mV
     - 0.64 mV
     - at most 2 mV

The gain error is high at every corner because vrefp (0.641 V) is set by the
sizing for the top-plate capacitance of the laid-out block, which includes
about 100 fF of wiring per side that the schematic does not have. Codes 63
and 0 read 62 and 1 at every corner for the same reason.

At ss codes 16 and 47 read one code out as well. In the code 16 frame the five
DAC steps exceed 15 LSB times the sampled gain by 9.3 mV, nearly the half LSB
times that gain (9.5 mV) that the sixth residue should keep, and the first
residue holds 4.3 mV of the code 63 frame before it, so the sixth residue
lies 4.07 mV on the wrong side. The code 47 frame is its mirror. At tt and ff the first residue
holds under 0.4 mV of the frame before, and the sixth residue of code 16 stays
on the right side, by 1.30 mV at tt and 1.95 mV at ff. At ss the second
residue of codes 15 and 48 lies 6.27 mV on the wrong side (the carry margin),
yet the comparator takes the right bit, which repeats its first decision on a
residue of about 310 mV the other way: its threshold has moved by at least
6.27 mV towards that decision, as the steering that the schematic's short
equaliser pulse leaves would move it (design review L4). These residues are
the frame lines of the runs in ``.ci/run`` on a fresh clone of 05a2d9c, whose
figures equal those above.

The stalled frame sets ``conv_ns`` at every corner. The mid-scale frame is
the slowest one converted at tt and ff, and at ss the code 16 frame after
code 63 (8.03 ns, the mid-scale frame 7.90 ns), but the mid-scale residue is
the block's own offset and resolves well within the time limit, so every
frame stays far below the stalled frame, as design review B4 expected. The logic
delay seen by the block is about 10 ps longer than 0.24 ns, because the
model's bridge sees an output's crossing at the next time step.

The energy is out of reach, as design review K4 expected. The preamplifier's
tail current alone (100 µA) takes 3.6 pJ of a 20 ns frame at tt.

Checks of the bench
-------------------

These checks ran on the signoff deck of ss at commit 32cbc8a, before the time
limit moved to a capacitor and frames were timed from the 50 % point of
sample. That deck gives the same codes as the run above, and a ``conv_ns`` of
11.020 ns against 11.001 ns.

**Time step.** The conversion at ss was run once with a largest time step of
5 ps against the bench's 20 ps (runs of 2026-12-21, one core each while the
machine was shared). All fourteen codes
are equal, ``conv_ns`` is 10.954 ns against 11.020 ns (0.6 %), the gain error
+4.087 % against +4.088 % and the carry margin −6.152 mV against −6.166 mV.
The 5 ps run took 9 min 49 s and the 20 ps run 3 min 27 s.

**Conversion time.** In a second run of the same deck at ss, with outp and
outn summed by a behavioural source, the edges of clkc and of the comparator
outputs were read with ``meas``. The hold read from them is 0.152 ns. Each
cycle is the logic delay, the window and the next decision read from those
edges, and the stalled frame built from the five largest is 10.985 ns,
against 11.023 ns from the bench in the same run (0.35 %). The mean logic
delay read from the edges is 251 ps.

**Gain error at ff.** The sizing's hand gain error at ff is −1.45 %, relative
to tt, for a top-plate capacitance of 286.9 fF at ff that includes 100 fF of
wiring. Its absolute value at ff, the hand DAC step of 0.2999 V over the hand
sampled gain of 1.0146 and 16 LSB, is −1.47 %. Without the wiring the hand
step is 0.3067 V, the hand sampled gain 1.0149 and the hand gain error
+0.73 %. The bench gives +3.51 %, with a sampled gain of 1.0145 that agrees
with the hand value, and a DAC step of 0.3151 V. The rest of the difference is in the comparator's input
capacitance. For the 300 mV step of the 16 C0 group the preamplifier is
steered, so its input pair loads the plates far less than the small-signal
127 fF of the hand Cp. A separate transient of the schematic cdac at ff,
sampling the code 63 input and then raising ctlp[4], gave a step of
0.3194 V with nothing on the plates, 0.3159 V with the comparator held in
reset and 0.3086 V with a fixed 146.3 fF per plate, the hand value at ff.
The comparator thus loads each plate like about 47 fF, and with that step the
hand gain error is +3.75 %, 0.24 points from the bench. The sign of the bench
figure agrees with the hand value: a DAC step larger than 16 LSB times the
sampled gain reads positive.

Conversion on the extracted cells
---------------------------------

``make loop`` runs the conversion bench on a block made of the extracted
cells, ``build/extracted/cdac.spice`` and ``build/extracted/comparator.spice``
from ``signoff extract``, connected by ``netlist/sar_backend.spice`` as the
block's layout will connect them. It is how the repairs of the cdac and the
comparator are judged before the block is laid out. The comparator is
extracted with capacitance only, as in sign-off. The cdac is extracted with
its resistance and runs in three forms:

.. list-table::
   :header-rows: 1

   * - Form
     - Resistors kept
     - Resistors in the cdac at f4cabb1
   * - ``c``
     - none; the pieces of every net are joined
     - 0
   * - ``rc``
     - every net but vdd and vss
     - 1,689
   * - ``rc_refs_merged``
     - every net but vdd, vss, vrefp and vrefn, as with ideal reference
       straps
     - 1,353

The extraction holds 10,180 resistors, 7,163 of them on vss and 1,328 on
vdd, 165 on vrefp and 171 on vrefn, so the counts above follow from the
extraction by subtraction. A resistor between two nets stops the run.

Each corner is the locked limits' own: tt, ss at 1.62 V and 125 °C with res
and cap high, and ff at 1.98 V and −40 °C with res and cap low. The deck
includes the kit's model files in the order that signoff's decks do, which
``tests/loop.test`` compares with the headers of signoff's decks at the three
corners. ``.lib ... ss`` alone would leave res and cap nominal.

``tclsh benches/loop.tcl`` takes these options, which ``make loop`` passes on
from ``LOOP``:

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-corner``
     - all
     - tt, ss or ff, or a list
   * - ``-form``
     - all
     - ``c``, ``rc`` or ``rc_refs_merged``, or a list
   * - ``-frames``
     - the bench's fourteen
     - codes from 0 to 63 or ``threshold``, at least two
   * - ``-vrefp``
     - the sizing's
     - vrefp in volts
   * - ``-window``
     - 0.75
     - the model's window in ns
   * - ``-res``, ``-cap``
     - the corner's
     - nominal, high or low; the kit pairs nominal only with nominal
   * - ``-jobs``
     - 3
     - runs at once, one ngspice thread each
   * - ``-read``
     - none
     - a finished run folder, judged again without simulating

The frames are written into the bench's two frame blocks (the input's
piecewise-linear source and the code list), so the loop and the sign-off
bench share every measurement; the default list writes the committed blocks
exactly. The sampled gain and ``gain_error_pct`` need a first frame of code
63 and a code 0 frame after a code 0 frame. Without them the bench leaves
``gain_error_pct`` at 1000 % and the loop does not judge it.

Every run gets its folder under ``build/loop/`` with the deck, the netlists
and the ngspice log. The loop prints each run as it ends: one line per frame
with the code in and out, the six decision instants from the falling edge of
sample, the residue read for each decision, and the frame's length, then the
bench's figures. It ends with a table of the runs. ``carry_errors``,
``conv_ns`` and ``gain_error_pct`` are judged against the rows of the locked
limits, at the corners that each row names. A failure that is known at this
revision is listed in ``loop::misses`` with its reason and printed as a known
miss, and a listed case that passes fails the run until it is taken off the
list. The list is read only when the corner's own res and cap, the sizing's
vrefp and the bench's window are used.

The frames of one run can be run again while designing, for example the
code 16 frame after a code 63 frame at ss with the cdac's resistance:

.. code-block:: sh

   make loop LOOP="-corner ss -form rc -frames '63 16'"

``tests/loop.test`` covers the merge of resistors on a small netlist against a
hand count, the frame blocks against the committed bench, the corner headers
against signoff's decks, the reading of the locked limits and of a written
run's frame table, the judgement just past each limit, the bench's carry count
against its frame lines, the listed misses, and missing or garbled netlists,
limits and output. One test runs a frame pair (63 then 16) through ngspice on
the ideal block of the conversion tests and reads its table back. No test runs
the extracted cells, which take 5 to 35 minutes a run.

Figures on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives ``make loop`` on the cells at f4cabb1, whose layouts are
those of c94ea56, with the sizing's vrefp of 0.641 V and the bench's window
of 0.75 ns. The margin
is ``carry_margin_mv``, the least residue at a carry-frame decision signed by
the bit that the code wants, so a negative margin means a residue on the
wrong side. The slowest frame is the longest from sample falling to the
sixth decision, and ``conv_ns`` is the larger of it and the stalled frame.

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Wrong carry codes
     - Margin (mV)
     - Slowest frame (ns)
     - ``conv_ns`` (ns)
     - Gain error (%)
     - Energy (pJ)
     - Run time
   * - tt
     - ``c``
     - none
     - 6.54
     - 10.02
     - 12.06
     - +1.45
     - 13.94
     - 5.5 min
   * - tt
     - ``rc``
     - none
     - 5.99
     - 9.93
     - 12.18
     - −0.08
     - 13.72
     - 30 min
   * - tt
     - ``rc_refs_merged``
     - none
     - 6.35
     - 10.02
     - 12.50
     - +1.42
     - 14.02
     - 21 min
   * - ss
     - ``c``
     - 15, 16, 47, 48
     - −3.91
     - 11.29
     - 13.64
     - +2.45
     - 12.47
     - 5.2 min
   * - ss
     - ``rc``
     - 15, 16, 31, 32, 47, 48
     - −9.36
     - 11.21
     - 13.58
     - −2.59
     - 12.32
     - 28 min
   * - ss
     - ``rc_refs_merged``
     - 15, 16, 31, 32, 47, 48
     - −6.69
     - 11.15
     - 13.32
     - +1.80
     - 12.52
     - 18 min
   * - ff
     - ``c``
     - none
     - 7.69
     - 8.90
     - 10.61
     - +1.19
     - 15.70
     - 6.5 min
   * - ff
     - ``rc``
     - none
     - 7.18
     - 8.90
     - 10.68
     - +0.91
     - 15.26
     - 33 min
   * - ff
     - ``rc_refs_merged``
     - none
     - 7.37
     - 8.92
     - 10.60
     - +1.29
     - 15.76
     - 23 min
   * - ss, res and cap nominal
     - ``c``
     - none
     - 1.71
     - 11.14
     - 13.14
     - +1.49
     - 12.28
     - 5.7 min
   * - ss, res and cap nominal
     - ``rc``
     - 16, 31, 32, 47
     - −1.54
     - 11.30
     - 13.62
     - −2.39
     - 12.11
     - 27 min
   * - ss, res and cap nominal
     - ``rc_refs_merged``
     - none
     - −0.13
     - 11.27
     - 13.68
     - +1.09
     - 12.31
     - 20 min

The corners ran as ``make loop LOOP="-jobs 6"`` at f4cabb1 on six cores
(run 20261221-122118, 44 minutes in all), and ss with res and cap nominal as
``tclsh benches/loop.tcl -corner ss -res nominal -cap nominal`` at the same
commit (run 20261221-130543, three runs at a time). The run times are wall
times of one ngspice thread each while the other runs shared the machine.

Every wrong code is one code out. At f4cabb1, at ss with cap high the carry
codes failed in every form, and ``conv_ns`` missed 12 ns at tt and ss in
every form. These were the failures of the corners as locked, and each was
listed in ``loop::misses`` with its reason:

.. list-table::
   :header-rows: 1

   * - Listed miss
     - Runs
     - Cause
   * - carry codes at ss
     - ``c``: 15, 16, 47, 48; ``rc`` and ``rc_refs_merged``: all six
     - the far-end frame's memory and the conversion gain (design review
       L2, B1), and in ``rc`` the settling of the references (L1)
   * - ``conv_ns`` at tt and ss
     - every form
     - the stalled frame, whose five cycles take about 2 ns each with the
       extracted comparator (design review L3)
   * - ``gain_error_pct`` at ss
     - ``c`` (+2.45 %), ``rc`` (−2.59 %)
     - in ``c`` vrefp from the hand Cp with cap high (L2); in ``rc`` the
       16 C0 step unsettled through the reference wiring in the window (L1,
       D2)

With res and cap nominal at ss the runs use other settings than the locked
corner, so their failures are printed as failures and not read against the
list.

The cells of this revision, the comparator with its reset and pulse for the
loop's window (its chapter, design review L3 and L4), give the table below
(``make loop LOOP="-jobs 5"`` on a clone of commit 60d315e, run
20261222-191734, on six cores, 1.5 min in ``c``, 9 min to 10 min in
``rc_refs_merged`` and 13 min to 16 min in ``rc``, 20 minutes in all).

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Wrong carry codes
     - Margin (mV)
     - Slowest frame (ns)
     - ``conv_ns`` (ns)
     - Gain error (%)
     - Energy (pJ)
   * - tt
     - ``c``
     - none
     - 6.47
     - 8.11
     - 10.47
     - +1.67
     - 15.99
   * - tt
     - ``rc``
     - 16, 47
     - 8.10
     - 8.29
     - 10.13
     - +0.18
     - 15.75
   * - tt
     - ``rc_refs_merged``
     - none
     - 6.25
     - 8.15
     - 10.59
     - +1.65
     - 16.05
   * - ss
     - ``c``
     - 16, 47
     - −3.95
     - 9.11
     - 11.37
     - +2.84
     - 14.32
   * - ss
     - ``rc``
     - 16, 31, 32, 47
     - −4.46
     - 8.93
     - 10.93
     - −2.10
     - 14.17
   * - ss
     - ``rc_refs_merged``
     - 16, 31, 32, 47
     - −6.82
     - 8.97
     - 11.01
     - +2.21
     - 14.38
   * - ff
     - ``c``
     - none
     - 7.67
     - 7.36
     - 9.26
     - +1.30
     - 18.00
   * - ff
     - ``rc``
     - none
     - 7.05
     - 7.40
     - 9.43
     - +1.02
     - 17.61
   * - ff
     - ``rc_refs_merged``
     - none
     - 7.35
     - 7.35
     - 9.26
     - +1.40
     - 18.07

``conv_ns`` meets 12 ns at every corner and in every form, 0.63 ns inside
it at ss in ``c``. The list holds the carry codes 16 after 63 and 47 after 0
at ss in every form, and 31 after 63 and 32 after 0 at ss in ``rc`` and
``rc_refs_merged``; codes 15 and 48 now read right in every form. It also
holds the gain error at ss in ``c`` (+2.84 %), ``rc`` (−2.10 %) and
``rc_refs_merged`` (+2.21 %), and codes 16 after 63 and 47 after 0 at tt in
``rc``, which read 15 and 48 with a residue of 8.1 mV on the right side at
the second decision. They are right in the forms without the reference
resistance, so the references' settling (L1) leaves the top plate moving
when the decision is made. The margin reads the residues up to the first
wrong decision; at tt in ``rc`` that decision's residue lay 8.1 mV on the
right side and the comparator still took the wrong bit, so the margin is
positive with two wrong codes.

In ``rc`` the gain error falls because the bench reads the 16 C0 step 20 ps
before the second clkc rises, and with the references' resistance the step has
not settled by then. At ss with res and cap nominal the step of frame 0 is
296.9 mV in ``rc`` against 308.9 mV in ``c``, close to the 11.1 mV error that
design review D2 found on the 16 C0 step alone.

The codes 63 and 0 read 62 and 1 in the resistive runs at tt (in
``rc_refs_merged`` all but frame 0) and in every run at ss with res and cap
high. The sixth residue of code 63, ideally half an LSB (9.4 mV), is only
1.36 mV in frame 0 at tt in ``c``, because the five DAC steps add up to
597.31 mV, 1.4 % more than 31 LSB times the sampled gain. The memory of the
frame before or the settling of the references then moves it across.

The energy on the extracted cells at tt in ``c`` is 4.1 pJ above the
schematic's (15.99 pJ against 11.92 pJ), 3.6 pJ of it from vdd.

Residue of the far-end frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first residue of the code 16 frame after code 63 less the sampled gain
times its input (−15.5 LSB) is what remains of the code 63 frame after 8 ns
of tracking, with any offset that the sampling leaves. The tt and ss rows are
from run 20261222-191734 above, the row with res and cap nominal from run
20261221-130543 at f4cabb1:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``c``
     - ``rc``
     - ``rc_refs_merged``
   * - tt
     - −0.34 mV
     - +0.07 mV
     - −0.09 mV
   * - ss
     - +5.79 mV
     - +13.20 mV
     - +10.47 mV
   * - ss, res and cap nominal
     - +3.02 mV
     - +7.86 mV
     - +6.05 mV

At ss it pushes the residue towards the code 63 side, by about the 6.5 mV
that design review B1 estimated for the gate's time constant, and by more
with the resistance of the signal nets and with cap high. At tt it is gone.

The figures of the review
~~~~~~~~~~~~~~~~~~~~~~~~~

The review (design review L1 and L2) ran the same cells with its own
sequencer at ss with res and cap nominal, which is what ``.lib ... ss``
gives, and with cap high in one case:

.. list-table::
   :header-rows: 1

   * - Review
     - ``make loop``
   * - capacitance only: every carry code right, 11.06 ns
     - ``c``, res and cap nominal: every carry code right, slowest frame
       11.13 ns
   * - with the cdac's resistance: code 16 after 63 converts to 17, sixth
       residue +0.5 mV
     - ``rc``, res and cap nominal: code 16 converts to 17 with a sixth
       residue of +1.54 mV; 31, 32 and 47 fail too
   * - references merged: carry margins from 0.3 mV (code 15, second
       decision) to 1.1 mV (code 16, sixth decision)
     - ``rc_refs_merged``, res and cap nominal: every code right; 0.11 mV
       on the wrong side at code 15's second decision, 0.76 mV at code 16's
       sixth
   * - cap high, capacitance only: code 16 fails
     - ``c`` at ss: 15, 16, 47 and 48 fail

Each of the review's cases is reproduced. The margins here are about 0.4 mV
smaller than the review's, and in ``rc`` codes 31, 32 and 47 fail as well as
code 16, which is the only one that the review's record names. The review's
sequencer and the instant at which it read the residue are not the bench's.
At code 15's second decision the residue is 0.11 mV on the wrong side and the
decision is still right, so the comparator's threshold, or the residue's
movement after it is read, makes up at least that much.

Checks of the loop's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Decision instants.** A cycle at a residue near 1 mV is the logic delay
seen by the block (0.251 ns), the window (0.75 ns) and a decision at about
1 mV, which signoff's ``decision_time`` row gives on the extracted comparator
(0.989 ns at tt and 1.271 ns at ss, CI run of fc7bd81). At tt in ``c`` the
sixth cycle of frame 2 (residue 0.59 mV) is 1.983 ns against 1.990 ns by
that sum. At ss in ``c`` the sixth cycle of frame 0 (residue 0.48 mV) is
2.314 ns against 2.272 ns, longer because the residue is below 1 mV.

**Residues.** At tt in ``c`` the first residue of frame 3 is −294.77 mV
against the sampled gain times the input, 1.01326 × −290.63 mV = −294.48 mV.
The second is +12.34 mV against the first plus the 16 C0 step of 308.37 mV,
+13.60 mV. The 1.3 mV between them is the step of one side against the mean of
the two sides.


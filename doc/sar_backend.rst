Back end
========

The block ``sar_backend`` is the 6-bit back end itself: the ``cdac`` of both
sides and the ``comparator``, whose inputs are the two top plates. The SAR
sequencing logic is not part of the block. In the benches it is an XSPICE
digital model, ``benches/sar_logic.spice``, which reads outp and outn and
drives clkc and the ten controls. The block is not laid out yet, so its rows
run on its schematic, ``netlist/sar_backend.spice``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, sampled on the top plates while sample is high
   * - sample
     - in
     - high during sampling; the complement is made inside
   * - clkc
     - in
     - comparator clock from the SAR logic, high to compare
   * - ctlp[4:0], ctln[4:0]
     - in
     - decision of step 5 − k, held to the end of the frame: ctlp[k] high
       means the vinp side was higher
   * - outp, outn
     - out
     - buffered comparator decisions, both low during reset, outp high when
       the vinp side is higher
   * - vrefp, vrefn
     - in
     - DAC references, vrefp 0.641 V and vrefn at vss for 1.2 Vpp
   * - ibias
     - in
     - bias current, 10 µA drawn out of the pin
   * - vdd, vss
     - supply
     -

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

Figures on the schematic
------------------------

The block's rows run on its schematic, which holds the hand-written netlists
of the cdac and the comparator and no wiring. The figures below are from
``signoff run`` in ``.ci/run`` on a fresh clone of commit ec1c7ce, confined to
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
     - 4 (codes 15, 16, 47, 48 read 16, 17, 46, 47)
     - 0
     - 0, at tt and ss
   * - ``carry_margin_mv``
     - 0.61 mV
     - −6.17 mV
     - 1.29 mV
     -
   * - ``gain_error_pct``
     - +3.70 %
     - +4.09 %
     - +3.51 %
     - within ±2 %
   * - sampled gain
     - 1.0140
     - 1.0144
     - 1.0145
     -
   * - ``conv_ns``, stalled frame
     - 10.35 ns
     - 11.00 ns
     - 9.60 ns
     - at most 12 ns
   * - slowest frame converted
     - 8.49 ns
     - 9.12 ns
     - 7.93 ns
     -
   * - ``energy_pj`` (vdd, vrefp)
     - 10.52 pJ (8.65, 1.87)
     - 9.57 pJ (7.54, 2.03)
     - 11.71 pJ (9.91, 1.81)
     - at most 1.0 pJ, at tt, stretch
   * - ``kick_mv``
     - 0.44 mV
     - 0.60 mV
     - 0.42 mV
     - at most 2 mV

The gain error is high at every corner because vrefp (0.641 V) is set by the
sizing for the top-plate capacitance of the laid-out block, which includes
about 100 fF of wiring per side that the schematic does not have. Codes 63
and 0 read 62 and 1 at every corner for the same reason, and at ss the carry
codes fail.

The stalled frame sets ``conv_ns`` at every corner. The mid-scale frame is
the slowest one converted at every corner, but its residue is the block's own
offset and resolves well within the time limit, so it stays far below the
stalled frame, as design review B4 expected. The logic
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

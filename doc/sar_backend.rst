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
explicitly. Each gate takes 1 ps, and the buffers that set the hold, logic,
window and limit take off the gate delays and half the 20 ps output ramp of
their paths, so each delay holds between the 50 % points of the analog edges.
The first clkc starts on the falling edge of sample rather than on its level,
because the operating point sees sample at 0 V in its first iteration, before
any digital delay is in force.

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

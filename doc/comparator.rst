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

The equaliser is an nfet of five fingers between da and db. Its gate pulse
starts when clkc falls and lasts three inverter delays of the delay chain
(NOR of clkc and the chain's output). It removes the previous decision's
steering of the preamplifier at the start of each settling window, so the
next residue starts from zero (finding K1). The window is 0.75 ns, and the
preamplifier's time constant at ss is about 0.5 ns, so the offset depends on
how much of the window the latch reset and the pulse leave to the
preamplifier (see "Offset"). The clock inverter, the reset switches and the
pulse generator are therefore sized to finish the reset early: xa falls
below 0.2 V about 0.2 ns after clkc falls at ss, and on the extracted cell the pulse
(eq above half the supply) lies 0.06 ns to 0.26 ns after clkc falls at tt,
0.08 ns to 0.36 ns at ss and 0.05 ns to 0.19 ns at ff. The chain is sized
with the wiring of the pulse generator, which is larger than its devices'
own capacitance, so on the schematic the pulse lasts only 0.07 ns, 0.09 ns
and 0.05 ns, too short to equalise (see "Recovery and cycle time" and design
review L4).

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
     - 5 × 1.6 / 0.15
   * - latch tail
     - pfet_01v8
     - 2 × 6 / 0.15
   * - latch input pair, each side
     - pfet_01v8_lvt
     - 4 × 4 / 0.5
   * - PMOS cross pair, each side
     - pfet_01v8
     - 12 / 0.15
   * - NMOS cross pair, each side
     - nfet_01v8
     - 2 / 0.15
   * - reset switches
     - nfet_01v8
     - 2 / 0.15
   * - clock inverter
     - pfet_01v8, nfet_01v8
     - 6 / 0.15, 3 / 0.15
   * - delay chain, three inverters
     - pfet_01v8, nfet_01v8
     - 3 / 0.15, 1.5 / 0.15
   * - equaliser NOR
     - pfet_01v8, nfet_01v8
     - 12 / 0.15 (two fingers), 4 / 0.15
   * - buffer, first inverter
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 0.42 / 0.15
   * - buffer, second inverter
     - pfet_01v8, nfet_01v8
     - 2 / 0.15, 1 / 0.15

The tail, the loads, the latch input pair and both cross pairs have off
dummies at their row ends, listed in the netlist: the PMOS cross pair's
dummies have their gates on vdd and their inner diffusion on xa or xb, the
NMOS cross pair's have everything on vss. The cross pairs share their gate
fingers with each other inside the mirrored latch block.

Junctions and wiring in the sizing
----------------------------------

The committed netlists are the schematics that LVS compares and carry w and
l only. The netlists that the sizing writes into each run folder
(``sizing/parasitic.tcl``) add what the layout adds, so that the candidates
are ranked on figures that the extracted cell keeps:

- Every device of ``comparator``, ``pair_cc`` and ``mirror_p`` carries ad,
  as, pd and ps from the generators' finger rule. A row of fingers lies on
  one diffusion, finger g between columns g and g + 1; a column of width c
  under fingers of width w has area w·c and perimeter 2(w + c), which go in
  equal parts to the fingers beside it, so an inner column is shared by two
  fingers and a column at a row end belongs to one. The columns are 0.42 µm
  wide in the rows of ``layout/comparator.tcl``, ``pair_cc`` and
  ``mirror_p`` and 0.29 µm in the latch block. The sizing lists every row
  as the generators draw it, with the instance of each finger; an instance
  that no row draws, or a finger between nets other than its drain and
  source, fails the run.
- Every internal node gets a capacitance to vss for its wiring, from the
  table ``size::node_wiring``: the sum of the extracted couplings of the
  node's wires to all other nets.

``tclsh sizing/wiring.tcl`` (``make wiring``, and part of ``make check``)
compares the model with the extracted cell. The junction area of each node
from the rule must lie within 10 % of the sum of the extraction's ad and as
on it, and each node's wiring within 30 % of the table; a node outside is
corrected in the table, not in the margin. It also runs the decision bench
on the extracted cell at ss against the chosen candidate's figure from the
sizing (within 10 %), and the sizing's own recovery and kickback decks on
the extracted cell (see "Recovery and cycle time" and "Kickback").
``tests/parasitic.test`` holds the rule against a hand count for three and
four fingers with the outer diffusion on either net, and each comparison
just inside and just past its limit.

From ``tclsh sizing/wiring.tcl`` on the landing tree (``build/sizes.tcl`` of
candidate ``window``, ``signoff extract`` of the comparator with capacitance
only):

.. list-table::
   :header-rows: 1

   * - Node
     - Junction, rule
     - Junction, extracted
     - Wiring, table
     - Wiring, extracted
   * - da, db
     - 12.054 µm²
     - 12.054 µm², 12.054 µm²
     - 20.3 fF
     - 20.27 fF, 20.74 fF
   * - s
     - 30.870 µm²
     - 30.870 µm²
     - 27.1 fF
     - 27.10 fF
   * - nb
     - 2.940 µm²
     - 2.940 µm²
     - 21.9 fF
     - 21.93 fF
   * - lt
     - 7.540 µm²
     - 7.540 µm²
     - 7.7 fF
     - 7.68 fF
   * - xa, xb
     - 6.380 µm²
     - 6.380 µm², 6.380 µm²
     - 4.9 fF
     - 4.87 fF, 4.87 fF
   * - la, lb
     - 2.610 µm²
     - 2.610 µm², 2.610 µm²
     - 5.2 fF
     - 5.21 fF, 5.20 fF
   * - ba, bb
     - 0.702 µm²
     - 0.702 µm², 0.702 µm²
     - 1.2 fF
     - 1.15 fF, 1.15 fF
   * - clkb
     - 2.610 µm²
     - 2.610 µm²
     - 5.9 fF
     - 5.90 fF
   * - d1, d2, d3
     - 1.890 µm² each
     - 1.890 µm² each
     - 11.4, 12.3, 12.2 fF
     - 11.40, 12.33, 12.18 fF
   * - e1
     - 5.040 µm²
     - 5.040 µm²
     - 5.7 fF
     - 5.68 fF
   * - eq
     - 5.880 µm²
     - 5.880 µm²
     - 18.6 fF
     - 18.59 fF

The rule and the extraction count the same junctions on every node. Of the
20 fF on da, 9.9 fF lie inside ``pair_cc`` (6.0 fF of it to s); da and db
differ by 0.47 fF because the equaliser's interleaved fingers put their da
and db lines on adjacent levels (see "Layout"). The pulse generator's nodes
d1 to d3 and eq carry 11 fF to 19 fF each, more than their inverters' own
gates; their wiring sets the equaliser pulse (design review L4). e1, the
node between the NOR's series pull-up devices, runs between its two
fingers.

The decision time at 1 mV, the sizing's decks against ``signoff``'s
``decision_time`` row on the extracted cell (``tclsh sizing/size.tcl`` and
``.ci/run`` on the landing tree), with the ratio of the two:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
   * - sizing decks with junctions and wiring
     - 0.605 ns
     - 0.810 ns
     - 0.451 ns
   * - extracted cell
     - 0.626 ns (0.97)
     - 0.846 ns (0.96)
     - 0.459 ns (0.98)

What the per-node model leaves out is mostly coupling between nodes that
move apart, such as la and lb (about 0.7 fF), and the outputs' own wiring.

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
#. offset shares at ss from planted threshold shifts, twice: from the
   preamplifier settled at its operating point, and after a reset of the
   loop's 0.75 ns window (see "Offset").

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
   * - total offset σ from the shares, settled and after the window
     - ≤ 2.1 mV
   * - systematic offset, settled
     - < 0.5 mV

The kickback limit keeps 0.5 mV of the 2 mV kickback row for the DAC, the
sampling switches and the wiring of the top cell, which are not present in
this run.

``tclsh sizing/size.tcl`` evaluates only the named choice
(``size::comparator_choice``). ``tclsh sizing/size.tcl -candidates all``
(``make candidates``) evaluates every candidate and fails unless the named
choice is the first that meets every assertion. A check that
``size::comparator_misses`` lists is printed as a listed miss and does not
stop a candidate, and the run fails if it passes on the chosen one. Two are
listed today. The recovery in the decks misses the window at ss, while the
extracted cell meets it (see "Recovery and cycle time"). The offset total
after the window is above 2.1 mV for every candidate (see "Offset").

The table below is from ``make candidates`` on the landing tree, 7 minutes
on eight cores, with the junctions and wiring in every deck. Every stage ran
for every candidate. Overdrive and margin are the least at tt, ss and ff.
Recovery is the time to a quarter LSB times the gain after the residue step
at ss. The decision at 1 mV is the slowest of tt, ss and ff; "wrong or none"
is the bench's 99 ns. The kickback is the largest over tt, ss, ff and ss at
1.5 V. The offset σ is the total of the shares, settled and after the
window; it is undecided where a bisection ran to the end of its ±30 mV range,
which fails the offset and systematic assertions. Energy is over six comparisons at tt, from vdd including the bias.
The last column names the failed assertions that are not listed.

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
     - Decision at 1 mV
     - Kickback, largest
     - Offset σ, settled
     - Offset σ, window
     - Energy at tt
     - Fails
   * - ``first``
     - pfet_01v8 4 × 6.3 / 0.5
     - 4 × 3.55 / 0.5
     - no
     - -166 mV
     - 72 mV
     - 1.16 / 1.12
     - 1.963 ns
     - wrong or none (tt)
     - 0.19 mV (ss)
     - undecided
     - 3.03 mV
     - 5.24 pJ
     - overdrive, recovery sign, decision, offset, systematic
   * - ``short``
     - pfet_01v8 4 × 1 / 0.15
     - 4 × 0.42 / 0.5
     - no
     - 214 mV
     - 68 mV
     - 3.23 / 3.29
     - 1.281 ns
     - 0.868 ns (ss)
     - 0.14 mV (ss, 1.5 V)
     - 4.29 mV
     - 4.34 mV
     - 6.62 pJ
     - recovery sign, offset
   * - ``lvt``
     - pfet_01v8_lvt 4 × 2 / 0.5
     - 4 × 3.55 / 0.5
     - no
     - 472 mV
     - 72 mV
     - 1.16 / 1.12
     - 1.597 ns
     - 1.160 ns (ss)
     - 0.23 mV (ff)
     - 7.75 mV
     - 5.45 mV
     - 6.83 pJ
     - recovery sign, offset, systematic
   * - ``long``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - no
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - 2.269 ns
     - 1.596 ns (ss)
     - 0.43 mV (ss, 1.5 V)
     - undecided
     - 4.06 mV
     - 6.21 pJ
     - recovery sign, decision, offset, systematic
   * - ``equalised``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - yes
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.867 ns
     - 1.596 ns (ss)
     - 0.43 mV (ss, 1.5 V)
     - undecided
     - 3.11 mV
     - 6.34 pJ
     - cycles, decision, offset, systematic
   * - ``wide``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 2 / 2
     - yes
     - 599 mV
     - 70 mV
     - 2.74 / 2.74
     - 1.989 ns
     - 1.800 ns (ss)
     - 0.27 mV (ss)
     - undecided
     - 3.40 mV
     - 6.19 pJ
     - recovery sign, decision, offset, systematic
   * - ``matched``
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 590 mV
     - 68 mV
     - 3.53 / 3.54
     - 1.106 ns
     - 1.323 ns (ss)
     - 0.78 mV (ss, 1.5 V)
     - 20.83 mV
     - 2.58 mV
     - 7.25 pJ
     - cycles, offset, systematic
   * - ``gain``
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1 / 2
     - yes
     - 620 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.775 ns
     - 1.261 ns (ss)
     - 1.47 mV (ss, 1.5 V)
     - 10.46 mV
     - 2.72 mV
     - 7.37 pJ
     - cycles, offset, systematic
   * - ``large``
     - pfet_01v8_lvt 4 × 3 / 1, cross pair 8 µm
     - 4 × 1 / 2
     - yes
     - 592 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.920 ns
     - 1.208 ns (ss)
     - 2.03 mV (ss, 1.5 V)
     - 1.80 mV
     - 2.77 mV
     - 7.77 pJ
     - reset room, systematic
   * - ``narrow``
     - pfet_01v8_lvt 4 × 3 / 0.5, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 605 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.770 ns
     - 0.847 ns (ss)
     - 0.91 mV (ss, 1.5 V)
     - 2.12 mV
     - 2.81 mV
     - 7.61 pJ
     - offset
   * - ``window`` (chosen)
     - pfet_01v8_lvt 4 × 4 / 0.5, cross pair 12 µm, latch tail 2 × 6 µm
     - 4 × 1.25 / 2
     - yes
     - 599 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.867 ns
     - 0.810 ns (ss)
     - 1.28 mV (ss, 1.5 V)
     - 1.92 mV
     - 2.53 mV
     - 8.31 pJ
     - none
   * - ``fast``
     - pfet_01v8_lvt 4 × 4 / 0.5, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 588 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.829 ns
     - 0.824 ns (ss)
     - 1.19 mV (ss, 1.5 V)
     - 2.02 mV
     - 2.74 mV
     - 7.81 pJ
     - none

The first candidate is the plan's first estimate (finding C1): the latch
input pair never turns on. The short pfet_01v8 pair and the lvt pairs
without the equaliser fail the recovery's sign and the offset budget
(findings C2 and K1). The candidates with 1 µm latch input devices
(``long`` to ``large``) decide in 1.21 ns to 1.80 ns at ss with the wiring,
so they miss the decision assertion or six cycles take more than 12 ns, and
their systematic offsets show bisections that read decisions still carrying
the previous one. The settled bisection without a plant walks to the end
of its range for ``first`` (+30 mV) and for ``long``, ``equalised`` and
``wide`` (−30 mV). ``narrow`` (4 × 3 / 0.5 µm) misses the settled offset
budget. ``fast`` and ``window`` share the 4 × 4 / 0.5 µm latch input pair
and meet every assertion that is not listed. ``window`` comes first in the
list because of the offset after the window, 2.53 mV against 2.74 mV: its
PMOS cross pair of 12 µm against 6 µm has the smaller threshold spread, and
its wider latch tail makes up for the cross pair's load, so it decides at
1 mV in 0.810 ns at ss against 0.824 ns, for 0.50 pJ more over six
comparisons.

Headroom
--------

Saturation margins (Vds − Vdsat) and the latch overdrive of the chosen sizes
from the operating points of ``tclsh sizing/size.tcl`` on the landing tree (clkc high, latch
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
     - 708 mV
     - 0.691 V
     - 3.53
   * - ss, 125 °C, 1.62 V
     - 68 mV
     - 172 mV
     - 496 mV
     - 790 mV
     - 0.500 V
     - 3.54
   * - ff, −40 °C, 1.98 V
     - 81 mV
     - 642 mV
     - 936 mV
     - 599 mV
     - 0.879 V
     - 3.31
   * - ss, −40 °C, 1.62 V
     - 47 mV
     - 323 mV
     - 530 mV
     - 443 mV
     - 0.529 V
     - 3.30
   * - ff, −40 °C, 1.62 V
     - 78 mV
     - 336 mV
     - 576 mV
     - 593 mV
     - 0.571 V
     - 3.22
   * - ff, 125 °C, 1.62 V
     - 102 mV
     - 192 mV
     - 547 mV
     - 919 mV
     - 0.548 V
     - 3.44

The tail has 47 mV at ss, −40 °C, 3 mV short of the rule that holds at the
three specification corners. During the six comparisons of the kickback run
the lowest preamplifier output stays 281 mV (tt), 41 mV (ss) and 493 mV (ff)
above the tail node plus the input pair's Vdsat (finding K2).

Recovery and cycle time
-----------------------

The recovery run at ss holds a full-scale input (0.6 V differential) through
the first decision, then steps the input to −0.5 LSB as clkc falls. The
second decision starts at the end of the 0.75 ns window.

.. list-table::
   :header-rows: 1

   * - Netlist at ss
     - Equaliser pulse
     - Zero crossing
     - Quarter LSB
     - Decision after the window
   * - sizing decks with junctions and wiring (candidate ``window``)
     - 4.11 ns to 4.34 ns
     - 0.480 ns
     - 0.867 ns
     - 0.713 ns
   * - extracted cell
     - 4.11 ns to 4.39 ns
     - 0.336 ns
     - 0.750 ns
     - 0.721 ns
   * - schematic, no wiring
     - 4.07 ns to 4.17 ns
     - 0.944 ns
     - 1.197 ns
     - wrong sign

The pulse is eq above half the supply; the other times count from the step
at 4.05 ns. The crossing, quarter-LSB and decision figures of the first two
lines are those of ``tclsh sizing/size.tcl`` and ``tclsh sizing/wiring.tcl``
on the landing tree; the pulses, and the last line, come from the same deck
with two measures of eq added, run once outside the flow on the netlists
named.

The extracted cell reaches a quarter LSB at the end of the window at ss,
with 1 ps to spare, and ``sizing/wiring.tcl`` asserts it. The sizing's decks
reach it 0.12 ns later, and the sizing lists that as a miss: their wiring is
one capacitance to vss per node, and the couplings between da, db and the
pulse generator's nodes are left out. The pulse generator's nodes d1 to d3
and eq carry 11 fF to 19 fF of wiring each, from the risers and lines that
join the logic's n and p rows, so the pulse is sized with that wiring: on
the schematic it lasts 0.09 ns at ss, and the decision after a full-scale
step takes the wrong sign. In trials on the extracted cell, a shorter pulse
or a NOR of two thirds the width left the old input in the preamplifier and
decided with the wrong sign at tt. The pulse generator's layout, with its
inverters' n and p devices joined locally instead of over 20 µm risers, is
what remains (design review L4).

At tt, which the sizing reports and does not assert, the sizing decks make
the wrong decision after the full-scale step, and the extracted cell decides
right and reaches the quarter LSB after 1.11 ns.

Six cycles take 6 × (0.713 + 0.24 + 0.75) = 10.2 ns at ss in the sizing,
inside the 12 ns of the assertion.

Kickback
--------

Each plate is 2.2 pF, sampled at 0.9 V ± 0.25 mV and left floating while
clkc runs six comparisons of 1 ns high and 0.8 ns low. The figure is the
largest deviation of either plate from its sampled value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sizing decks
     - Extracted cell
   * - tt
     - 0.67 mV
     - 0.98 mV
   * - ss
     - 0.81 mV
     - 1.11 mV
   * - ff
     - 0.75 mV
     - 1.10 mV
   * - ss at 1.5 V
     - 1.28 mV
     -

The sizing decks' figures are from ``tclsh sizing/size.tcl``, the extracted
cell's from ``tclsh sizing/wiring.tcl``, which runs the same decks on it, both
on the landing tree. The sizing holds 0.5 mV of the 2 mV row for the DAC and
wiring, so the assertion is 1.5 mV at tt, ss and ff, and it holds on the
extracted cell. The 1.5 V figure is reported for the stretch supply.

The figure was checked once by a second method at ss, at the sizes of commit
f4cabb1 (candidate ``matched``, without junctions and wiring):
with both inputs held by voltage sources instead of floating plates, the largest excursion of the
charge drawn from either source over the same six comparisons, divided by
2.2 pF, is 0.964 mV against 0.942 mV on the floating plate (a run of the
sizing's kickback deck with the sampling switches replaced by sources, made
once and not part of CI).

Offset
------

The shares below are from ``tclsh sizing/size.tcl`` on the landing tree, in
the decks with junctions and wiring. Each contributor's share is its
input-referred sensitivity times the kit's
σ of the threshold difference of that group. The sensitivity is found at ss
by bisection of the switching point with the threshold of one device of the
group shifted by 10 mV. An instance's delvto in ngspice holds the kit's own
corner and mismatch shift, and ``alter`` replaces it, so the shift is added
to the value read back from the instance. The σ of each group is
√2·A·f/√(W·L·m) with the kit's A (3.356 mV·µm for nfet_01v8, 5.856 mV·µm for
pfet_01v8, 10.89 mV·µm for pfet_01v8_lvt) and, for nfet_01v8, the kit's
geometry factor f. The bisection runs twice. Settled, it reads one decision
from the preamplifier's operating point; after the window, it reads the
second of two decisions, with clkc low for the loop's 0.75 ns in between, as
the offset bench clocks the comparator.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Devices, each side
     - σ(ΔVth)
     - Sensitivity, settled
     - Share, settled
     - Sensitivity, window
     - Share, window
   * - input pair
     - 8 × 5.35 / 0.35 nfet_01v8
     - 1.498 mV
     - 0.996
     - 1.492 mV
     - 0.995
     - 1.490 mV
   * - loads
     - 4 × 1.25 / 2 nfet_01v8
     - 1.822 mV
     - 0.223
     - 0.406 mV
     - 0.268
     - 0.489 mV
   * - latch input pair
     - 4 × 4 / 0.5 pfet_01v8_lvt
     - 5.445 mV
     - 0.173
     - 0.941 mV
     - 0.303
     - 1.651 mV
   * - PMOS cross pair
     - 12 / 0.15 pfet_01v8
     - 6.173 mV
     - 0.097
     - 0.597 mV
     - 0.167
     - 1.031 mV
   * - NMOS cross pair
     - 2 / 0.15 nfet_01v8
     - 15.851 mV
     - 0.013
     - 0.209 mV
     - 0.023
     - 0.372 mV
   * - total
     -
     -
     -
     - 1.918 mV
     -
     - 2.527 mV

The systematic offset in the sizing's decks is −0.007 mV settled and
+0.007 mV after the window.

After the window the latch's shares are about 1.7 times the settled ones,
because the preamplifier has not settled when clkc rises. At ss the latch
reset and the equaliser pulse take the first 0.36 ns of the window, and the
preamplifier's time constant is about 0.5 ns, so with +1 mV held at the
input and a decision in every cycle, db − da is 1.69 mV just before clkc
rises on the extracted cell, against 3.54 mV at the operating point (a deck
that reads it in the third cycle, run once outside the flow on the landing
tree). The latch input pair and the PMOS cross pair then reach the input
divided by about half the gain. The shares after the window are above the
2.1 mV target of the budget, a listed miss of the sizing; the offset row
itself is met (see "Sign-off figures").

The total after the window was compared with the offset bench on the
extracted cell over 120 mismatch seeds at ss (seeds 1 to 120 with
``tclsh benches/run.tcl``, the first 40 of them the row's): σ 2.48 mV and a
mean of +0.19 mV, 2 % below the shares' 2.53 mV.

The latch shares are far below their gm-ratio referral: a 10 mV shift of one
latch input device moves the input-referred offset by 1.73 mV settled,
although the preamplifier gain is 3.5.

Buffer threshold
----------------

The threshold is the input voltage of the first buffer inverter with its
input tied to its output, and the common rise is the highest value of the
lower of la and lb during the six comparisons of the kickback run, both from
``tclsh sizing/size.tcl`` on the landing tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common rise
     - Threshold
     - Room
   * - tt
     - 0.779 V
     - 0.928 V
     - 149 mV
   * - ss
     - 0.758 V
     - 0.910 V
     - 152 mV
   * - ff
     - 0.821 V
     - 0.979 V
     - 158 mV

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
gate, the load's gate to source and the pair's overlap, 116 fF) over gms
gives τ = 0.378 ns, so the quarter-LSB settling after the zero crossing takes
τ·ln 2 = 0.262 ns against 0.291 ns simulated at tt in the decks with
junctions and wiring (0.232 ns in the decks without them, at the sizes of
commit f4cabb1). The hand capacitance counts neither the junctions nor
the wiring, about 32 fF on da. ``tests/comparator.test`` (``comparator-32``
and ``comparator-33``) holds both within 15 %.

The operating-point deck also runs an AC analysis with the latch in reset,
as in the settling window. It gives the same gain (3.53 at tt, 3.54 at ss,
3.31 at ff) and a bandwidth of 414 MHz at tt, 313 MHz at ss and 534 MHz at
ff with the junctions and wiring (618 MHz, 474 MHz and 784 MHz without them,
at the sizes of commit f4cabb1), a time constant of 0.38 ns at tt. The latch input pair
is off in reset, while the hand capacitance counts its gate as in
saturation; the junctions and wiring make up for about that difference.

Benches
-------

``benches/offset.sp`` prints ``offset_mv``. At the 0.9 V input common mode it
bisects the differential input over ±100 mV with ``alterparam`` and
``reset`` to below 0.5 mV (nine steps). Each step runs two 2.73 ns clkc
cycles and reads the second decision. It then ramps the input by 0.1 mV per cycle
from 0.5 mV below that point to 0.5 mV above and back (21 cycles in one
transient, after one cycle that is not read). The offset is the mean of the
upward and downward switching points. The search leaves the threshold within
0.2 mV of its result, and in the 40 samples at ss at each of 1.62 V and
1.5 V of the run under "Sign-off figures" every switching point fell within
0.3 mV of it, so the ramp has 0.2 mV to spare at both ends.

The first decision after the operating point and every later one, which
follows the latch reset and an equaliser pulse, have different thresholds,
because after the window the preamplifier has not settled (see "Offset").
Both the search and the ramp therefore read decisions that follow a window.
clkc is low for 0.75 ns between its 50 % points, the window of the SAR
model, because the block resets the comparator for that window before every
decision. It is high for 1.96 ns, because near the threshold a decision at
1.5 V takes up to 1.8 ns. Each reading is 40 ps before clkc falls. A search
that ran off an end of the range prints that end (±100 mV), and a ramp
without both switching points prints 999 mV, so the row fails instead of the
run being void.

``benches/threshold_shift.sp`` measures a memory of the previous decision.
With ±2 mV at the input and clkc low for 6 ns from the operating point, it
reads the preamplifier's differential output just before the first rise and
again just before the second, 2 ns after the reset that starts with the
equaliser pulse. The first readings of the two polarities give the gain, and
each polarity's shift is its change between the readings over that gain,
the threshold shift of the second decision referred to the input. On the
extracted cell (``tclsh benches/run.tcl -netlist build/extracted/comparator.spice
benches/threshold_shift.sp``, nominal and mismatch seeds 1 to 3, on the
landing tree):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Shift after +2 mV, −2 mV
   * - tt
     - nominal
     - +0.075 mV, −0.056 mV
   * -
     - seeds 1, 2, 3
     - +0.017, +0.004, −0.012 mV; −0.106, −0.123, −0.150 mV
   * - ss
     - nominal
     - +0.191 mV, −0.144 mV
   * -
     - seeds 1, 2, 3
     - +0.036, −0.006, −0.033 mV; −0.292, −0.338, −0.376 mV

In the nominal sample the shift follows the first decision's sign, a memory
of its kickback that the 2 ns reset does not quite clear; it is at most
0.38 mV in these samples. The gain the bench derives is −3.526 at tt and
−3.539 at ss nominal, the sizing's operating-point gain of 3.53 and 3.54
with the output's sign. ``tests/benches.test`` (``shift-1`` to ``shift-3``)
holds the gain on the schematic within 0.05 of the sizing's, reads back
1 mV added to inp after the first reading as a −1 mV shift on both
polarities, and fails a netlist without da and db.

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
(46.6 µm by 74.3 µm). From the bottom, the ``mirror_p`` instance and the tail
row (bias diode at its right end), the ``pair_cc`` instance with the
equaliser logic beside it in its own n-well ring (the NOR's pull-up as two
fingers of 6 µm about a shared eq column), the loads and the
equaliser, and on top the latch. Everything sits inside one substrate ring
on vss. The ports are labelled on metal3 at the cell's edge: inp, inn, ibias
and clkc at the bottom, outp and outn at the top, and vdd and vss on rings.

The equaliser is five 1.6 µm fingers whose columns alternate da and db, from
da at the left end to db at the right, so both nets have three columns of
diffusion (2.0 µm², against 3.36 µm² as one 8 µm finger) and the row is
1.6 µm tall instead of 8 µm, which shortens the da and db risers to the
latch by 6.4 µm. Its da and db lines overlap and so cannot share a level as
every other mirrored pair does: da runs on the level next to the diffusion
and db on the one below, and the extraction gives da 20.27 fF and db
20.74 fF of wiring.

The latch block is drawn once for the A half and mirrored about the cell's
vertical axis onto the B half, net for net. Its input row holds the A device
left and the B device right, each as two-finger units with the drain in the
middle and lt outside, and lt diffusion with an off dummy at both row ends,
so xa and xb have equal drain area. Above it the PMOS cross pair shares its
gate fingers with the NMOS cross pair. Both cross pairs lie on one diffusion
across the axis, inner xa (or vss), la and outer xa from the axis out, with
an off dummy finger at each row end whose gate is tied by a poly contact
under the strap of the supply column beside it; the dummies of the two sides
share the column on the axis. The cross pair's columns no longer line up
with the input row's, so the xa columns join along the bottom of the pfets
and go down to the xa track over the input row's first xa column, and the
latch tail, which shares its clkb fingers with the reset switches, takes a
via of its own onto the lt track (or the input row's, where an lt column
lies within a via's reach). The bars over the pfets sit 0.37 µm above them,
to keep the poly spacing from the inner dummies' ends. The buffers sit
outside. The clock inverter is split into two mirrored halves inside the
block, so clkb is local to both. The only shapes without a mirror image are
where la and lb cross the axis: la runs one track above lb over the same
length, and each has a clkb track on its far side. The loads are A left and
B right with equal wiring.

An earlier version of the layout passed DRC and LVS but had an extracted
offset of +15 mV at ss and a decision time of 2.1 ns, from unequal wiring and
junction capacitance on xa and xb (the lt diffusion of an ABBA input row put
xa at both row ends) and long latch nets, which the mirrored block removed.
The extracted cell at ss decides in 0.528 ns at 300 mV, 0.651 ns at
18.75 mV, 0.699 ns at 9 mV and 0.846 ns at 1 mV (the decision bench with
its overdrive changed, run once outside the flow on the landing tree).

``make check-layout`` finds the 20 dummies and 5 rings that
``comparator::plan`` lists, including those of the two instances and the
eight of the cross pairs. ``tests/comparator_layout.test`` checks that the
latch lines of each pair are mirror images, that only the equaliser's da and
db lines take adjacent levels, and that every row has its planned dummies.

In the block
------------

``make loop`` runs the conversion bench on the extracted cdac and comparator
(the back-end chapter). The figures below are from ``make loop
LOOP="-jobs 5"`` on a clone of commit 60d315e (run 20261222-191734). At ss
with res and cap high and the cdac in form ``c`` (every net merged), each
carry frame's six decision instants from the frame's start:

.. list-table::
   :header-rows: 1

   * - Input, code
     - Decisions (ns)
     - Code read
   * - 15 after 63
     - 0.71, 2.60, 4.15, 5.74, 7.36, 9.01
     - 15
   * - 16 after 63
     - 0.71, 2.38, 3.95, 5.54, 7.22, 9.01
     - 17
   * - 31 after 63
     - 1.07, 2.62, 4.19, 5.78, 7.39, 9.07
     - 31
   * - 32 after 0
     - 1.11, 2.66, 4.23, 5.82, 7.43, 9.11
     - 32
   * - 47 after 0
     - 0.71, 2.38, 3.95, 5.54, 7.22, 9.01
     - 46
   * - 48 after 0
     - 0.71, 2.60, 4.15, 5.74, 7.35, 9.01
     - 48

A cycle (decision, logic and window) takes 1.55 ns to 1.90 ns. The codes 16
and 47 read one code out; their first residue holds 5.8 mV of the code 63
frame, and the conversion gain is 2.8 % high, which are the cdac's (design
review L2, B1).

``conv_ns`` is the larger of the slowest frame and the stalled frame, whose
input sits at a threshold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Wrong codes
     - ``conv_ns``
   * - tt
     - ``c``
     - none
     - 10.47 ns
   * -
     - ``rc``
     - 16, 47
     - 10.13 ns
   * -
     - ``rc_refs_merged``
     - none
     - 10.59 ns
   * - ss
     - ``c``
     - 16, 47
     - 11.37 ns
   * -
     - ``rc``
     - 16, 31, 32, 47
     - 10.93 ns
   * -
     - ``rc_refs_merged``
     - 16, 31, 32, 47
     - 11.01 ns
   * - ff
     - ``c``
     - none
     - 9.26 ns
   * -
     - ``rc``
     - none
     - 9.43 ns
   * -
     - ``rc_refs_merged``
     - none
     - 9.26 ns

``conv_ns`` meets 12 ns at every corner and in every form, by 0.63 ns at ss
in ``c``. At tt in ``rc``, codes 16 after 63 and 47 after 0 read one code
out with a residue of 8.1 mV on the right side at the second decision; they
are right in the forms without the reference resistance, so it is the
reference wiring's settling (design review L1). All wrong codes are listed
misses of ``make loop``.

The energy of a conversion at tt in ``c`` is 15.99 pJ, 13.59 pJ of it from
vdd.

Sign-off figures
----------------

The figures below are from ``.ci/run`` on a fresh clone of commit 60d315e
(``signoff run signoff/sar_backend.toml`` with CI=true, an empty HOME and two
cores). The comparator is extracted with capacitance only
(``parasitics = "c"``); the offset bench resets it for the loop's 0.75 ns
window (see "Benches").

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
   * - ``offset``, 40 samples
     - ss
     - mean +0.41 mV, σ 2.76 mV, mean − 3σ −7.87 mV, mean + 3σ +8.69 mV
     - within ±9 mV
   * - ``decision_time`` (outp, outn)
     - tt
     - 0.626 ns, 0.617 ns
     - ≤ 1.5 ns
   * -
     - ss
     - 0.846 ns, 0.832 ns
     - ≤ 1.5 ns
   * -
     - ff
     - 0.459 ns, 0.454 ns
     - ≤ 1.5 ns
   * - ``offset_1v5`` (stretch), 40 samples
     - ss at 1.5 V
     - mean +0.45 mV, σ 3.55 mV, mean − 3σ −10.21 mV, mean + 3σ +11.10 mV
     - within ±9 mV

The ``offset`` row passes with 0.31 mV to spare, and that margin rests on
the row's 40 seeds: over seeds 1 to 120 the same bench gives σ 2.48 mV (see
"Offset"), which would put mean + 3σ near +7.6 mV, while a latch tail of
2 × 4 µm, tried on this cell, gave σ 3.20 mV on seeds 1 to 40 and
mean + 3σ +10.11 mV, against σ 2.69 mV on seeds 41 to 120. The stretch row
at 1.5 V is missed; ``signoff run`` prints it as a missed stretch row, which
does not fail the run.

With resistance the extracted cell holds 2,630 resistors (``signoff
extract`` on a copy of the configuration with ``parasitics = "rc"`` for the
comparator, run outside the flow), and one offset sample at ss takes 75 s to
92 s against 9 s to 10 s with capacitance only (``tclsh benches/run.tcl``,
six samples at a time on six cores), about 8.5 times as long. At that ratio
the 120 samples of the two offset rows and the ``half_input_w`` fault, 5.3 s
each in the CI run of the time table (the sign-off chapter), would take about
45 minutes on two cores instead of about 5, which would bring CI to about
57 minutes on this machine and well past the hour on a machine half as
fast, so CI keeps ``c``. The same bench at ss on the resistive netlist moves each
sample by −0.59 mV to +0.39 mV (0.19 mV rms over seeds 1 to 120). Over the
row's 40 seeds it gives a mean of +0.39 mV, σ 2.89 mV, mean − 3σ −8.27 mV and
mean + 3σ +9.05 mV, so with its resistance the cell misses the 9 mV row by
0.05 mV on those seeds; over seeds 1 to 120 it gives σ 2.61 mV and a mean of
+0.17 mV (mean + 3σ +8.00 mV), against σ 2.48 mV and +0.19 mV with
capacitance only. No check of the project runs the resistive netlist.

Both faults of the comparator are caught in the same run: ``half_input_w``
fails the ``offset`` row and ``short_outputs`` fails LVS with outp and outn
shorted.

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
next residue starts from zero (finding K1). The chain is sized with the
wiring of the pulse generator, which is larger than its devices' own
capacitance: on the extracted cell the pulse (eq above half the supply)
lasts 0.30 ns at tt, 0.42 ns at ss and 0.23 ns at ff, and on the schematic,
which has no wiring, only 0.07 ns, 0.09 ns and 0.06 ns, too short to
equalise (see "Recovery and cycle time" and design review L4).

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
     - 2 × 4 / 0.15
   * - latch input pair, each side
     - pfet_01v8_lvt
     - 4 × 4 / 0.5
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
     - 1.5 / 0.15, 0.75 / 0.15
   * - equaliser NOR
     - pfet_01v8, nfet_01v8
     - 6 / 0.15, 2 / 0.15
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
candidate ``fast``, ``signoff extract`` of the comparator with capacitance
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
     - 20.03 fF, 20.50 fF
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
     - 6.960 µm²
     - 6.960 µm²
     - 6.5 fF
     - 6.49 fF
   * - xa, xb
     - 4.350 µm²
     - 4.350 µm², 4.350 µm²
     - 3.8 fF
     - 3.80 fF, 3.80 fF
   * - la, lb
     - 1.450 µm²
     - 1.450 µm², 1.450 µm²
     - 4.1 fF
     - 4.13 fF, 4.12 fF
   * - ba, bb
     - 0.702 µm²
     - 0.702 µm², 0.702 µm²
     - 1.2 fF
     - 1.16 fF, 1.16 fF
   * - clkb
     - 0.870 µm²
     - 0.870 µm²
     - 5.2 fF
     - 5.21 fF
   * - d1, d2, d3
     - 0.945 µm² each
     - 0.945 µm² each
     - 10.3, 11.2, 10.3 fF
     - 10.27, 11.20, 10.29 fF
   * - e1
     - 2.520 µm²
     - 2.520 µm²
     - 0.26 fF
     - 0.26 fF
   * - eq
     - 4.200 µm²
     - 4.200 µm²
     - 16.2 fF
     - 16.24 fF

The rule and the extraction count the same junctions on every node. Of the
20 fF on da, 9.9 fF lie inside ``pair_cc`` (6.0 fF of it to s); da and db
differ by 0.47 fF because the equaliser's interleaved fingers put their da
and db lines on adjacent levels (see "Layout"). The pulse generator's nodes
d1 to d3 and eq carry 10 fF to 16 fF each on inverters whose own gates load
them with about 2 fF; their wiring sets the equaliser pulse (design review
L4).

The decision time at 1 mV, the sizing's decks against ``signoff``'s
``decision_time`` row on the extracted cell (``.ci/run`` on the landing
tree); the first line is the sizing without junctions and wiring against the
extracted cell before this repair (both at c94ea56):

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss
     - ff
   * - before: schematic sizing decks, extracted cell
     - 0.693 ns, 0.989 ns (0.70)
     - 0.901 ns, 1.271 ns (0.71)
     - 0.529 ns, 0.759 ns (0.70)
   * - now: sizing decks with junctions and wiring, extracted cell
     - 0.605 ns, 0.631 ns (0.96)
     - 0.832 ns, 0.877 ns (0.95)
     - 0.442 ns, 0.457 ns (0.97)

What the per-node model leaves out is mostly coupling between nodes that
move apart: in one trial at ss a 0.7 fF capacitor between la and lb (the
extracted coupling) and the outputs' 1.3 fF each brought the sizing's
0.832 ns to 0.857 ns.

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
(``make candidates``) evaluates every candidate and fails unless the named
choice is the first that meets every assertion. A check that
``size::comparator_misses`` lists is printed as a listed miss and does not
stop a candidate, and the run fails if it passes on the chosen one. The
recovery is listed today: with the pulse generator's wiring in the decks no
candidate reaches a quarter LSB within the window at ss (see "Recovery and
cycle time").

The table below is from ``make candidates`` on the landing tree, 16 minutes
on four cores, with the junctions and wiring in every deck. The recovery's
sign and figures were made a check of their own after that run ("recovery
sign", which a listed miss of the window does not cover); its entries in the
last column are read from the same run's recovery figures, and the choice is
unchanged. Every stage ran
for every candidate. Overdrive and margin are the least at tt, ss and ff.
Recovery is the time to a quarter LSB times the gain after the residue step
at ss. The decision at 1 mV is the slowest of tt, ss and ff; "wrong or none"
is the bench's 99 ns. The kickback is the largest over tt, ss, ff and ss at
1.5 V. Energy is over six comparisons at tt, from vdd including the bias.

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
     - 1.963 ns
     - wrong or none (tt)
     - 0.18 mV (ss)
     - 92.65 mV
     - 4.26 pJ
     - overdrive, recovery sign, decision, offset, systematic
   * - ``short``
     - pfet_01v8 4 × 1 / 0.15
     - 4 × 0.42 / 0.5
     - no
     - 214 mV
     - 68 mV
     - 3.23 / 3.29
     - 1.289 ns
     - 0.836 ns (ss)
     - 0.14 mV (ss, 1.5 V)
     - 4.33 mV
     - 5.47 pJ
     - recovery sign, offset
   * - ``lvt``
     - pfet_01v8_lvt 4 × 2 / 0.5
     - 4 × 3.55 / 0.5
     - no
     - 472 mV
     - 72 mV
     - 1.16 / 1.12
     - 1.597 ns
     - 1.096 ns (ss)
     - 0.23 mV (ff)
     - 6.12 mV
     - 5.70 pJ
     - recovery sign, offset
   * - ``long``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - no
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - 2.288 ns
     - 1.472 ns (ss)
     - 0.42 mV (ss, 1.5 V)
     - 4.67 mV
     - 5.32 pJ
     - recovery sign, offset, systematic
   * - ``equalised``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 1.25 / 2
     - yes
     - 660 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.784 ns
     - 1.472 ns (ss)
     - 0.48 mV (ss, 1.5 V)
     - 84.71 mV
     - 5.50 pJ
     - cycles, offset, systematic
   * - ``wide``
     - pfet_01v8_lvt 4 × 1 / 1
     - 4 × 2 / 2
     - yes
     - 599 mV
     - 70 mV
     - 2.74 / 2.74
     - 1.963 ns
     - 1.640 ns (ss)
     - 0.27 mV (ss)
     - 102.10 mV
     - 5.16 pJ
     - recovery sign, decision, offset, systematic
   * - ``matched``
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 590 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.942 ns
     - 1.276 ns (ss)
     - 0.85 mV (ss, 1.5 V)
     - 13.96 mV
     - 6.19 pJ
     - cycles, offset, systematic
   * - ``gain``
     - pfet_01v8_lvt 4 × 2 / 1, cross pair 6 µm
     - 4 × 1 / 2
     - yes
     - 620 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.872 ns
     - 1.222 ns (ss)
     - 1.59 mV (ss, 1.5 V)
     - 2.25 mV
     - 6.28 pJ
     - offset, systematic
   * - ``large``
     - pfet_01v8_lvt 4 × 3 / 1, cross pair 8 µm
     - 4 × 1 / 2
     - yes
     - 592 mV
     - 67 mV
     - 3.96 / 3.85
     - 0.957 ns
     - 1.189 ns (ss)
     - 2.17 mV (ss, 1.5 V)
     - 2.46 mV
     - 6.68 pJ
     - reset room, offset, systematic
   * - ``narrow``
     - pfet_01v8_lvt 4 × 3 / 0.5, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 605 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.775 ns
     - 0.850 ns (ss)
     - 0.93 mV (ss, 1.5 V)
     - 2.14 mV
     - 6.46 pJ
     - offset
   * - ``fast`` (chosen)
     - pfet_01v8_lvt 4 × 4 / 0.5, cross pair 6 µm
     - 4 × 1.25 / 2
     - yes
     - 588 mV
     - 68 mV
     - 3.53 / 3.54
     - 0.825 ns
     - 0.832 ns (ss)
     - 1.24 mV (ss, 1.5 V)
     - 2.04 mV
     - 6.66 pJ
     - none

The first candidate is the plan's first estimate (finding C1): the latch
input pair never turns on. The short pfet_01v8 pair and the lvt pairs
without the equaliser fail the offset budget through their loads or their
latch (findings C2 and K1). The candidates with 1 µm latch input devices
(``long`` to ``large``) decide in 1.19 ns to 1.64 ns at ss with the wiring,
so six cycles take more than 12 ns or their offset figures fall apart: with
the equaliser pulse sized for the new chain their bisections read decisions
that still carry the previous one, which the systematic offsets of −30 mV to
+18 mV show. Halving the latch input length at the same gate area
(``fast``, 4 × 4 / 0.5 µm against 4 × 2 / 1 µm) makes the decision at 1 mV
0.832 ns at ss in the sizing with 2.04 mV of offset σ; the narrower
``narrow`` (4 × 3 / 0.5 µm) decides in 0.850 ns but misses the offset budget
by 0.04 mV. The candidate chosen before this repair, ``matched``, decides in
1.28 ns at ss with the wiring, and its six cycles take 12.51 ns.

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
     - 785 mV
     - 0.500 V
     - 3.54
   * - ff, −40 °C, 1.98 V
     - 81 mV
     - 642 mV
     - 936 mV
     - 588 mV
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
     - 591 mV
     - 0.571 V
     - 3.22
   * - ff, 125 °C, 1.62 V
     - 102 mV
     - 192 mV
     - 547 mV
     - 909 mV
     - 0.548 V
     - 3.44

The tail has 47 mV at ss, −40 °C, 3 mV short of the rule that holds at the
three specification corners. During the six comparisons of the kickback run
the lowest preamplifier output stays 288 mV (tt), 46 mV (ss) and 504 mV (ff)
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
   * - sizing decks with junctions and wiring (candidate ``fast``)
     - 4.13 ns to 4.48 ns
     - 0.430 ns
     - 0.825 ns
     - 0.727 ns
   * - extracted cell
     - 4.15 ns to 4.57 ns
     - 0.412 ns
     - 0.856 ns
     - 0.759 ns
   * - extracted cell before this repair (7b4150e)
     - 4.16 ns to 5.27 ns
     - 
     - 1.513 ns
     - 1.140 ns
   * - schematic, no wiring
     - 4.08 ns to 4.18 ns
     - 
     - 1.465 ns
     - wrong sign

The pulse is eq above half the supply; the other times count from the step
at 4.05 ns. The crossing, quarter-LSB and decision figures of the first two
lines are those of ``tclsh sizing/size.tcl`` and ``tclsh sizing/wiring.tcl``
on the landing tree; the pulses, and the other lines, come from the same
deck with two measures of eq added, run once outside the flow on the
netlists named.

The recovery misses the 0.75 ns window at ss, a listed miss of both the
sizing (``size::comparator_misses``) and ``sizing/wiring.tcl``. Before this
repair the extracted cell's pulse generator, sized without its wiring, held
the equaliser on for 1.1 ns, past the window's end, and the decision that
followed came 1.14 ns after it. Its nodes d1 to d3 and eq carry 10 fF to
16 fF of wiring each, from the risers and lines that join the logic's n
and p rows, against about 2 fF of gate load, so the chain now has
0.15 µm devices (1.5 / 0.75 µm) and the NOR a 2 µm pull-down, which give
a 0.42 ns pulse on the extracted cell. That sizing needs the wiring: on the
schematic the pulse lasts 0.09 ns and the decision after a full-scale step
takes the wrong sign at tt, ss and ff. With the chain resized, the extracted
cell reaches the quarter LSB in 0.84 ns to 0.86 ns at best; with all the
wiring of d1 to d3 and eq taken out of the extracted netlist it still needs
0.80 ns, because of the wiring on da and db, 3.5 fF of it between them.
Shorter pulses leave the old input in the preamplifier, and a wider
equaliser (2.4 µm or 3.2 µm fingers) changed nothing. The pulse generator's
layout, with its inverters' n and p devices joined locally instead of over
20 µm risers, is what remains (design review L4).

At tt, which the sizing reports and does not assert, the sizing decks make
the wrong decision after the full-scale step (the pulse lasts 0.25 ns) and
the extracted cell decides right but reaches the quarter LSB only after
1.02 ns.

Six cycles take 6 × (0.727 + 0.24 + 0.75) = 10.3 ns at ss in the sizing,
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
     - 0.65 mV
     - 0.85 mV
   * - ss
     - 0.80 mV
     - 0.99 mV
   * - ff
     - 0.70 mV
     - 0.94 mV
   * - ss at 1.5 V
     - 1.24 mV
     -

The sizing decks' figures are from ``tclsh sizing/size.tcl``, the extracted
cell's from ``tclsh sizing/wiring.tcl``, which runs the same decks on it, both
on the landing tree. The sizing holds 0.5 mV of the 2 mV row for the DAC and
wiring, so the assertion is 1.5 mV at tt, ss and ff, and it holds on the
extracted cell. The 1.5 V figure is reported for the stretch supply.

The figure was checked once by a second method at ss, at the sizes chosen
before this repair (candidate ``matched``, without junctions and wiring):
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
     - 0.226
     - 0.411 mV
   * - latch input pair
     - 4 × 4 / 0.5 pfet_01v8_lvt
     - 5.445 mV
     - 0.180
     - 0.981 mV
   * - PMOS cross pair
     - 6 / 0.15 pfet_01v8
     - 8.730 mV
     - 0.101
     - 0.882 mV
   * - NMOS cross pair
     - 2 / 0.15 nfet_01v8
     - 15.851 mV
     - 0.012
     - 0.186 mV
   * - total
     -
     -
     -
     - 2.043 mV

The systematic offset in the sizing's decks is −0.007 mV. At the sizes
chosen before this repair (candidate ``matched``), a 40-sample Monte Carlo
of the whole comparator at ss on the schematic (``signoff sim
signoff/sar_backend.toml offset --corner ss --schematic --samples 40``, the
offset bench on each sample) gave σ 2.14 mV and a mean of −0.01 mV, 4 %
above the shares' total then, and σ 2.21 mV at 1.5 V.

The latch shares are far below their gm-ratio referral: a 10 mV shift of one
latch input device moves the input-referred offset by 1.80 mV, although the
preamplifier gain is 3.5. The shorter latch input devices raise that
sensitivity from 0.164 to 0.180 and the PMOS cross pair's from 0.092 to
0.101, while the NMOS cross pair's falls from 0.041 to 0.012.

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
     - 0.748 V
     - 0.928 V
     - 180 mV
   * - ss
     - 0.725 V
     - 0.910 V
     - 186 mV
   * - ff
     - 0.790 V
     - 0.979 V
     - 189 mV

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
junctions and wiring (0.232 ns in the decks without them, at the sizes
before this repair). The hand capacitance counts neither the junctions nor
the wiring, about 32 fF on da. ``tests/comparator.test`` (``comparator-32``
and ``comparator-33``) holds both within 15 %.

The operating-point deck also runs an AC analysis with the latch in reset,
as in the settling window. It gives the same gain (3.53 at tt, 3.54 at ss,
3.31 at ff) and a bandwidth of 414 MHz at tt, 313 MHz at ss and 534 MHz at
ff with the junctions and wiring (618 MHz, 474 MHz and 784 MHz without them,
before this repair), a time constant of 0.38 ns at tt. The latch input pair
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
0.2 mV of its result, and in 40 samples at ss at each of 1.62 V and 1.5 V
every switching point fell within 0.4 mV of it, so the ramp has 0.1 mV to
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

``benches/threshold_shift.sp`` measures that difference. With ±2 mV at the
input and clkc low for 6 ns from the operating point, it reads the
preamplifier's differential output just before the first rise and again
just before the second, 2 ns after the reset that starts with the equaliser
pulse. The first readings of the two polarities give the gain, and each
polarity's shift is its change between the readings over that gain, the
threshold shift of the second decision referred to the input. On the
extracted cell (``tclsh benches/run.tcl -netlist build/extracted/comparator.spice
benches/threshold_shift.sp``, nominal and mismatch seeds 1 to 3, on the
landing tree) against the same runs on the extraction before this repair
(7b4150e):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Shift after +2 mV, −2 mV
     - Before this repair
   * - tt
     - nominal
     - +0.089 mV, −0.068 mV
     - +0.175 mV, −0.169 mV
   * -
     - seeds 1, 2, 3
     - +0.126, +0.039, +0.118 mV; −0.036, −0.128, −0.042 mV
     - +0.243, +0.138, +0.269 mV; −0.102, −0.184, −0.078 mV
   * - ss
     - nominal
     - +0.232 mV, −0.182 mV
     - +0.536 mV, −0.527 mV
   * -
     - seeds 1, 2, 3
     - +0.327, +0.084, +0.290 mV; −0.094, −0.341, −0.124 mV
     - +0.708, +0.375, +0.851 mV; −0.375, −0.632, −0.228 mV

The shift follows the first decision's sign, a memory of its kickback that
the 2 ns reset does not quite clear; it is at most 0.34 mV now against
0.85 mV before, in these samples. The gain the bench derives is −3.526 at tt
and −3.539 at ss nominal, the sizing's operating-point gain of 3.53 and 3.54
with the output's sign. ``tests/benches.test`` (``shift-1`` to ``shift-3``)
holds the gain on the schematic within 0.05 of the sizing's, reads back
1 mV added to inp after the first reading as a −1 mV shift on both
polarities, and fails a netlist without da and db.

clkc is low for 0.75 ns between its 50 % points, the window of the SAR
model, because the threshold depends on how long the reset lasts and the
block resets the comparator for that window before every decision. It is
high for 1.96 ns, because near the threshold a decision at 1.5 V takes up to
1.8 ns. Each reading is 40 ps before clkc falls.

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
(46.6 µm by 67.7 µm). From the bottom, the ``mirror_p`` instance and the tail
row (bias diode at its right end), the ``pair_cc`` instance with the
equaliser logic beside it in its own n-well ring, the loads and the
equaliser, and on top the latch. Everything sits inside one substrate ring
on vss. The ports are labelled on metal3 at the cell's edge: inp, inn, ibias
and clkc at the bottom, outp and outn at the top, and vdd and vss on rings.

The equaliser is five 1.6 µm fingers whose columns alternate da and db, from
da at the left end to db at the right, so both nets have three columns of
diffusion (2.0 µm², against 3.36 µm² as one 8 µm finger) and the row is
1.6 µm tall instead of 8 µm, which shortens the da and db risers to the
latch by 6.4 µm. Its da and db lines overlap and so cannot share a level as
every other mirrored pair does: da runs on the level next to the diffusion
and db on the one below, and the extraction gives da 20.03 fF and db
20.50 fF of wiring.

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
xa at both row ends) and long latch nets. The mirrored block brought the
decision to 1.27 ns at ss on the capacitance-only netlist with the 4 × 2 /
1 µm latch input pair of candidate ``matched``; most of it was a fixed
delay (0.80 ns at 300 mV), through the 1 µm input devices charging xa and
xb. With the 4 × 4 / 0.5 µm pair of candidate ``fast``, the extracted cell at
ss decides in 0.584 ns at 300 mV, 0.690 ns at 18.75 mV, 0.738 ns at 9 mV and
0.877 ns at 1 mV (a deck that times each latch node, run once outside the
flow on the landing tree), against 0.80, 1.03, 1.10 and 1.27 ns before. The regeneration
time constant is about 63 ps (80 ps before). The aim of 1.0 ns at 1 mV at ss
is met with 0.12 ns to spare.

``make check-layout`` finds the 20 dummies and 5 rings that
``comparator::plan`` lists, including those of the two instances and the
eight of the cross pairs. ``tests/comparator_layout.test`` checks that the
latch lines of each pair are mirror images, that only the equaliser's da and
db lines take adjacent levels, and that every row has its planned dummies.

In the block
------------

``make loop`` runs the conversion bench on the extracted cdac and comparator
(the back-end chapter). At ss with res and cap high, each carry frame's six
decision instants from the frame's start, before this repair (run
20261221-122118 at f4cabb1, candidate ``matched``) and after it (run
20261221-164307 on the landing tree, ``make loop LOOP="-jobs 4"``, candidate
``fast``), with the cdac in form ``c`` (every net merged):

.. list-table::
   :header-rows: 1

   * - Input, code
     - Decisions before (ns)
     - Decisions after (ns)
   * - 15 after 63
     - 0.98, 3.21, 5.11, 7.06, 9.05, 11.11 (reads 16)
     - 0.76, 2.57, 4.18, 5.81, 7.48, 9.18 (reads 16)
   * - 16 after 63
     - 0.98, 3.04, 4.94, 6.92, 8.97, 11.29 (reads 17)
     - 0.76, 2.45, 4.06, 5.71, 7.42, 9.29 (reads 17)
   * - 31 after 63
     - 1.48, 3.33, 5.23, 7.18, 9.20, 11.25
     - 1.08, 2.69, 4.30, 5.93, 7.60, 9.31
   * - 32 after 0
     - 1.48, 3.33, 5.22, 7.18, 9.19, 11.25
     - 1.10, 2.71, 4.32, 5.95, 7.62, 9.33
   * - 47 after 0
     - 0.98, 3.03, 4.93, 6.90, 8.96, 11.25 (reads 46)
     - 0.76, 2.45, 4.06, 5.71, 7.42, 9.27 (reads 46)
   * - 48 after 0
     - 0.98, 3.19, 5.09, 7.04, 9.04, 11.09 (reads 47)
     - 0.76, 2.57, 4.18, 5.81, 7.48, 9.19 (reads 47)

A cycle (decision, logic and window) takes 1.61 ns to 1.87 ns after the
repair against 1.85 ns to 2.32 ns before, and the carry frames end 1.9 ns to
2.0 ns earlier. The codes that read one code out are the same: their cause
is the cdac's (design review L2, B1), which its repair takes up.

``conv_ns`` is the larger of the slowest frame and the stalled frame, whose
input sits at a threshold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Form
     - Before: wrong codes, ``conv_ns``
     - After: wrong codes, ``conv_ns``
   * - tt
     - ``c``
     - none, 12.06 ns
     - none, 10.42 ns
   * -
     - ``rc``
     - none, 12.18 ns
     - 16, 47, 10.54 ns
   * -
     - ``rc_refs_merged``
     - none, 12.50 ns
     - none, 10.70 ns
   * - ss
     - ``c``
     - 15, 16, 47, 48, 13.64 ns
     - 15, 16, 47, 48, 11.98 ns
   * -
     - ``rc``
     - all six, 13.58 ns
     - 16, 31, 32, 47, 11.12 ns
   * -
     - ``rc_refs_merged``
     - all six, 13.32 ns
     - all six, 11.41 ns

``conv_ns`` now meets 12 ns at tt and ss in every form, by 0.02 ns at ss in
``c``. At tt in ``rc``, codes 16 after 63 and 47 after 0 read one code out
with a residue of 8.1 mV at the second decision; they are right in the forms
without the reference resistance, so it is the reference wiring's settling
(design review L1). The comparator before its repair held its equaliser
past the window's end and decided later, on a residue further settled. Both
are listed misses of ``make loop``.

Sign-off figures
----------------

The figures below are from ``signoff run signoff/sar_backend.toml`` on the
landing tree, on six cores; ``.ci/run`` on a fresh clone of commit 65519b2
gave the same ``values.csv``. The comparator is extracted with
capacitance only (``parasitics = "c"``). With resistance the extracted cell
holds 3,003 resistors, and one offset sample at ss (mismatch seed 1,
``tclsh benches/run.tcl`` on one core) takes 194 s against 18.7 s with
capacitance only (19.8 s on the extraction before this repair), so the 120
samples of the two offset rows and the ``half_input_w`` fault would take
hours on two cores, and CI keeps ``c``. On that sample the rc netlist gives
an offset of −2.098 mV, the same as with capacitance only, and a decision
time at ss of 0.970 ns against 0.877 ns (before this repair 1.36 ns against
1.27 ns).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
   * - ``offset``, 40 samples
     - ss
     - mean +0.11 mV, σ 2.10 mV, mean − 3σ −6.19 mV, mean + 3σ +6.40 mV
     - within ±9 mV
   * - ``decision_time`` (outp, outn)
     - tt
     - 0.631 ns, 0.624 ns
     - ≤ 1.5 ns
   * -
     - ss
     - 0.877 ns, 0.865 ns
     - ≤ 1.5 ns
   * -
     - ff
     - 0.457 ns, 0.453 ns
     - ≤ 1.5 ns
   * - ``offset_1v5`` (stretch), 40 samples
     - ss at 1.5 V
     - mean +0.11 mV, σ 2.32 mV, mean − 3σ −6.85 mV, mean + 3σ +7.08 mV
     - within ±9 mV

Before this repair the ``offset`` row read σ 2.37 mV and a mean of −0.71 mV
(mean − 3σ −7.83 mV) and ``decision_time`` 0.989, 1.271 and 0.759 ns. The σ
on the extracted cell is now 3 % above the sum of the shares (2.04 mV); a
40-sample Monte Carlo on the schematic at ss (``signoff sim
signoff/sar_backend.toml offset --corner ss --schematic --samples 40``, on
the landing tree) gives −7.30 mV to +7.29 mV, σ 2.43 mV, and 2.66 mV at
1.5 V, above the extracted cell because the schematic's equaliser pulse is
too short (see "Recovery and cycle time"). The row passes with 2.6 mV to
spare. Both faults of the comparator are caught in the same run:
``half_input_w`` fails the ``offset`` row and ``short_outputs`` fails LVS
with outp and outn shorted.

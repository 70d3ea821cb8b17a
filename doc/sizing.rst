Sizing
======

Every device size of the library comes from ``sizing/size.tcl``. The script
reads the kit's facts from the model files under ``PDK_ROOT``, characterises
the devices it cannot size from those facts alone with short ngspice runs,
closes each budget of the design, and stops with an error when one does not
close. It writes the sizes into the hand-written netlists in place and into
``build/sizes.tcl`` for the layout generators.

.. code-block:: sh

   tclsh sizing/size.tcl            # rewrite netlist/*.spice in place
   tclsh sizing/size.tcl -check 1   # as run by make: fail if a netlist differs

Only sky130A is accepted. The ngspice runs use the kit's combined models at
tt, 27 °C for the nfet characterisation and at the three specification
corners for the sampling gate and the bias mirror, one thread each, and land in
``build/sizing/``. The report of the last run is ``build/sizing/report.txt``.

Kit facts
---------

The following are read from ``libs.tech/combined/continuous``, never retyped.

.. list-table::
   :header-rows: 1

   * - Fact
     - Source
     - Value in sky130A
   * - threshold mismatch A of nfet_01v8, nfet_01v8_lvt, pfet_01v8,
       pfet_01v8_lvt
     - ``sw_mm_vth0_*`` in ``models_global.spice``
     - 3.356, 5.456, 5.856, 10.89 mV·µm
   * - geometry factor f(W, L) of nfet_01v8
     - the ``delvto`` expression of the nfet_01v8 subcircuit
     - 1.54 at W = 5 µm, L = 0.15 µm, and 1.22 at W = 5.35 µm, L = 0.35 µm
   * - gate oxide and overlap capacitance of nfet_01v8
     - ``toxe`` and ``cgso`` of the same subcircuit
     - 4.148 nm, 0.245 fF/µm
   * - MIM area density and edge bias at nominal, cap high and cap low
     - ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` in ``parameters_cap_*.spice``
     - 2.00, 2.23, 1.78 fF/µm²; 0.150, 0.245, 0.055 µm

The geometry factor multiplies the threshold mismatch of nfet_01v8 only, and
is evaluated at the finger width because the extracted netlist holds one
device per finger. The pfet mismatch has no geometry factor. A MIM square of
side s has C = ca·(s + dw)².

Offset budget
-------------

The comparator's input-referred offset is held to σ ≤ 2.1 mV with a
systematic offset below 0.5 mV. The input pair is sized by hand to a share of
1.5 mV: a pair of devices of total gate area W·L has
σ(ΔVth) = √2·A·f/√(W·L). The other contributors (loads, latch input pair,
PMOS and NMOS cross pairs) are not referred by gm ratios, which were wrong in
both directions (finding K3). Their shares are measured by planted threshold
shifts in the comparator's own sizing, described in the comparator chapter,
and the total of all five shares is the sizing's offset check. The shares
are measured twice, with the preamplifier settled and after a reset of the
loop's 0.75 ns window; the total after the window misses 2.1 mV and is a
listed miss of the sizing.

Preamplifier
------------

After each DAC move the preamplifier output must settle from about 0.35 V to
a quarter LSB times its gain inside the 0.75 ns window, which sets the time
constant. With 95 fF of load the time constant gives gm2 of the diode loads,
and a load gm/Id of 9 V⁻¹ gives the tail current. The input pair's finger
width follows from the offset share for each gate length in
{0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0} µm, with eight fingers per device
(two where the finger would exceed 6 µm), and the length with the highest
gm1 per unit of input capacitance is chosen. Gain, settling and tail current
are iterated together.

This budget fixes only the input pair and the tail current. Its gain of 2.34
is a first estimate that the simulation contradicted (1.15 with the
first-estimate loads, finding C2), so no later budget uses it. The loads are
chosen by the comparator's simulated sizing, whose gain comes from ngspice
and is compared there with a mended hand model.

The hand model is the charge-based EKV interpolation. Its slope factor n and
specific current per square are fitted at each length from an ngspice sweep
of a 10 µm device with its source at 0.3 V and drain at 0.65 V. Then

- IC = Id / (Ispec·W/L), gm = Id·2 / (n·Ut·(1 + √(1 + 4·IC)))
- Vdsat = 2·Ut·√IC + 2·Ut/n
- Cgs = c·Cox·W·L + cgso·W

The intrinsic fraction c is read from the same sweep, as −∂Qg/∂Vs of the
10 µm device over Cox·W·L at the same current per square. The EKV closed form
for c gave half the simulated Cgs (see the comparison below), because the
kit's charge model sees much stronger inversion than its current model at
the same bias. The input capacitance seen by the DAC is
Cgs + Cgd·(1 + gm1/gm2).

Capacitor array and reference
-----------------------------

The top-plate parasitic Cp is the sum of the comparator's input
capacitance, the off capacitance of the sampling gate (from an ngspice AC
run) and the wiring. The input capacitance is that of the chosen comparator
candidate, read from an AC run of its schematic in reset at tt
(``sizing/benches/comparator_op.sp``), so the comparator is chosen before the
array. The wiring is 7.65 fF per µm of unit side for the array, 13 fF for the
sampling gate and 22 fF for the comparator's input wiring. These terms come
from the extracted cells and are compared with them on every ``make check``
(see the CDAC chapter).

The converter's gain is the DAC gain 32·C0/(32·C0 + Cp) divided by the
sampled gain of the gate. When the gate opens, its channel charge and clock
feedthrough enlarge the held difference by Q/(32·C0 + Cp), where Q is found
at each corner by sampling 0.62 V and 1.18 V onto 1.6 pF through a 10 µm
gate in ngspice and scaled with the gate's width. The gain is evaluated at cap
high with the device part of Cp 15 % low (slow devices, the ss charge) and at
cap low with it 15 % high (fast devices, the ff charge), relative to the
nominal gain at tt. The wiring keeps its nominal value, because the extraction
is not repeated per corner. C0 is the smallest square, on a 0.25 µm grid from
2 µm, whose larger of the two errors is within ±1.5 %, which keeps a quarter
of the ±2 % gain_error row for what the hand Cp leaves out. Because the
array's wiring grows with the unit side, the unit and the gate width are
iterated together until both stay put.

With vrefn at vss, vrefp = 0.6 V·(sampled gain)/(DAC gain), both at tt and
nominal capacitance, gives the 1.2 Vpp differential full scale.

Sampling gate
-------------

The gate must settle a 0.6 V step to a quarter LSB within the 8 ns of
sampling, so τ ≤ 8 ns / ln(0.6 V / 4.69 mV) = 1.65 ns on 32 C0 at cap high
plus Cp. The resistance limit is the smaller of that and 1.2 kΩ. The
resistance of an nfet_01v8_lvt (L = 0.15 µm) and pfet_01v8_lvt
(L = 0.35 µm, twice as wide) pair is simulated over 0.6 V to 1.2 V in 50 mV
steps at tt, ss and ff and scaled with width. The nfet width is rounded up
to 0.5 µm.

Bottom-plate drivers
--------------------

Each driver must settle the largest half group (8 C0) so that the top plates
are within a quarter LSB at the end of the 0.75 ns settling window, at ss,
1.62 V, 125 °C and cap high. One ngspice deck holds a driver for every switch
width from 1 µm to 40 µm, with its inverters at an eighth of the switch width
(at least 0.42 µm), and the narrowest width whose rising and falling errors
add up to 4.69 mV or less is taken. The switch is then split into fingers of
at most 5 µm. The CDAC chapter gives the deck and the result.

Bias mirror
-----------

The pfet_01v8 mirror carries 10 µA in its reference and gives the same
current to one unit of the tail mirror, taken here as an nfet_01v8 diode of
2 µm by 1 µm. The comparator's diode is 4 µm by 1 µm, whose lower Vgs only
adds headroom. The kit models
only threshold mismatch, so the ratio's relative error has

- σ(ΔI/I) = (gm/Id)·A·√(1/(W·L)ref + 1/(W·L)out)

with A = 5.856 mV·µm and gm/Id from the operating point of each candidate in
ngspice at tt, ss and ff. The mirror must hold σ ≤ 1 % at all three corners,
and \|Vds\| − \|Vdsat\| ≥ 50 mV of the output device at ss and ff with the diode
as its load. The circuit that draws the current out of ``ibias`` needs room
as well: with the two rules alone the smallest mirror puts ``ibias`` below
vss at ss. The sizing therefore also holds the ``ibias`` node 50 mV above the
Vdsat of an nfet_01v8 sink of the diode's size carrying 10 µA, at ss and ff.

The candidates are L of 1 to 6 µm, four or eight fingers per device and
finger widths of 0.42 µm to 3 µm. The device sits in strong inversion, so σ
falls with L and hardly with W, and the ``ibias`` room sets the width. The
chosen candidate has the fewest fingers and, among those, the smallest gate
area, because at these lengths every finger adds about 4 µm of row.

.. list-table::
   :header-rows: 1

   * - L
     - Four fingers
     - Eight fingers
   * - 1 to 3 µm
     - σ ≥ 1.13 % at 3 µm wide, fails
     - σ ≥ 1.09 % at 3 µm wide, fails
   * - 3.5 µm
     - 1.5 µm wide, 42.0 µm², chosen
     - 0.7 µm wide, 39.2 µm²
   * - 4 µm
     - 2.0 µm wide, 64.0 µm²
     - 0.8 µm wide, 51.2 µm²
   * - 5 µm
     - 2.5 µm wide, 100 µm²
     - 1.0 µm wide, 80 µm²
   * - 6 µm
     - 3.0 µm wide, 144 µm²
     - 1.5 µm wide, 144 µm²

Each entry is the narrowest finger that passes, or the widest tried where
none does, and the gate area counts both devices. At the chosen size:

.. list-table::
   :header-rows: 1

   * - Corner
     - σ(ΔI/I)
     - gm/Id
     - ibias
     - out
     - Output headroom
     - ibias room
   * - tt
     - 0.834 %
     - 4.61 V⁻¹
     - 0.397 V
     - 0.784 V
     -
     -
   * - ss
     - 0.708 %
     - 3.92 V⁻¹
     - 0.294 V
     - 0.781 V
     - 414 mV
     - 63 mV
   * - ff
     - 0.962 %
     - 5.32 V⁻¹
     - 0.535 V
     - 0.785 V
     - 880 mV
     - 393 mV

Sizes
-----

The sizes below are those of ``tclsh sizing/size.tcl`` at this revision
(``build/sizing/report.txt``). The script is deterministic, so every run
gives the same values.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - LSB
     - 18.75 mV
   * - input pair, each device
     - 8 fingers of 5.35 µm, L = 0.35 µm (W = 42.8 µm)
   * - input pair operating point
     - 48.9 µA, gm 1.028 mS, IC 0.44, Vdsat 71.9 mV, Cgs 69.1 fF
   * - preamplifier budget
     - gain 2.34, gm2 0.440 mS, τ 0.216 ns, tail 97.8 µA (mirrored as
       100 µA)
   * - offset σ: pair, loads, latch, PMOS cross pair, NMOS cross pair
     - 1.492, 0.406, 0.941, 0.597, 0.209 mV settled; 1.490, 0.489, 1.651,
       1.031, 0.372 mV after the loop's window (measured shares)
   * - offset σ total
     - 1.918 mV settled (largest: input pair), 2.527 mV after the window
       (largest: latch input pair)
   * - comparator
     - candidate ``window``, see the comparator chapter
   * - unit capacitor
     - 8.50 µm square, 149.65 fF, 32·C0 = 4.789 pF
   * - Cp per side
     - 262.5 fF (comparator 127.2 fF, sampling gate 35.3 fF, wiring 100.0 fF)
   * - DAC gain, sampled gain at tt
     - 0.9480, 1.0130
   * - gain added by the gate's charge at tt, ss, ff
     - +1.30 %, +1.20 %, +1.46 %
   * - worst gain error
     - −1.45 % at cap low
   * - vrefp
     - 0.641 V
   * - sampling gate
     - nfet_01v8_lvt 21.5/0.15 µm (6 × 3.60 µm), pfet_01v8_lvt 43/0.35 µm
       (11 × 3.95 µm)
   * - worst Ron
     - 285 Ω at ss, 0.95 V, against a limit of 288 Ω
   * - bottom-plate driver switch
     - nfet_01v8 20/0.15 µm (4 × 5.00 µm), 4.38 mV at the end of the window
   * - bias mirror, each device
     - pfet_01v8, 4 fingers of 1.5 µm, L = 3.5 µm, ratio 1
   * - mirror σ(ΔI/I), worst
     - 0.962 % at ff

Comparison with ngspice
-----------------------

``tclsh sizing/compare.tcl``, run by ``make check``, simulates the input pair
of ``netlist/pair_cc.spice`` and compares the hand values of
``build/sizes.tcl`` within ±15 %. The offset is found per sample by secant
steps on the differential gate voltage until the drain currents agree within
1 µV, with a 2·Id tail, drains at 0.65 V and the gates at 0.9 V. The samples
are drawn from the kit's ``tt_mm`` models with ``setseed 7`` and one ``reset``
per sample, and the run checks that re-seeding repeats the first sample. gm
and Cgs come from AC runs of one whole device (eight fingers) at the hand
operating point, Vdsat from the operating point of one finger. The table is
from the run of this revision (``build/compare/*/compare.txt``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand
     - ngspice
     - Ratio
   * - offset σ, 400 samples
     - 1.498 mV
     - 1.513 mV
     - 1.010
   * - threshold σ of one finger
     - 2.996 mV
     - 2.890 mV
     - 0.965
   * - gm
     - 1.028 mS
     - 0.983 mS
     - 0.956
   * - Vdsat
     - 71.9 mV
     - 69.2 mV
     - 0.963
   * - Cgs, intrinsic and overlap
     - 69.1 fF
     - 69.1 fF
     - 0.999

The first run of this comparison took Cgs from the EKV closed form and gave
39.0 fF against 69.1 fF (ratio 1.77). The intrinsic part is now characterised
as described above. With the closed form, Cp was 30 fF low and C0 one step
too small for the gain budget.

The mirror's σ is compared with a Monte Carlo of ``netlist/mirror_p.spice``
(``sizing/benches/mirror_mc.sp``): 200 samples of the kit's ``tt_mm`` models
with ``setseed 11``, an operating point each, 10 µA drawn out of ``ibias`` and
the diode load on ``out`` through a zero-volt source. The hand σ at tt is
0.8335 % and the Monte Carlo gives 0.8474 % (ratio 1.017), from the run of
this revision. Re-seeding repeats the first sample exactly. The mean ratio
is 0.9973, because the two drains sit at different voltages.

The gain added by the sampling gate is compared with ``tclsh
study/sampling.tcl``, which samples ±0.56 V differential through the sized
gate onto 32 MIM units of the chosen size with the rest of Cp at each
corner. At 8.50 µm units it gives +1.316 %, +1.218 % and +1.474 % at tt, ss
and ff, within 1.5 % of the scaled values above (run of 2026-12-21).

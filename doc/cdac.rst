CDAC
====

The cell ``cdac`` is the differential capacitor DAC of the back end. It holds
the unit-capacitor array ``cap_array``, one sampling gate per top plate and
eighteen bottom-plate drivers, inside one substrate guard ring. The input is
sampled on the top plates (top-plate sampling), so the first decision needs no
DAC move, and the groups are switched by the split-capacitor rule of
"Design of a hybrid SAR-cyclic ADC with gain-error calibration" (section
II.D), which keeps the top-plate common mode at the input common mode.

The last column gives the drive under which the chapter's figures and the
back end's conversion figures hold, and the load that each input presents in
the extraction of the CI run on 05a2d9c: the gates that the pin drives and
its wiring, the capacitance of the pin's net to every other net.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 48

   * - Port
     - Direction
     - Description
     - Drive and load
   * - vinp, vinn
     - in
     - differential input, sampled on topp and topn
     - ideal sources in every bench, and in the back end's, sample high
       for 8 ns after each step of the input; each loads its source with
       its top plate (32 C0, 4.79 pF, and the plate's parasitic) through
       the sampling gate, and with 15.6 fF of wiring. Through 100 Ω per
       input the plates settle less in the 8 ns, and more codes of the
       back end read wrong at tt and ss
   * - sample
     - in
     - high during sampling; the complement is made inside, once per side
     - 20 ps edges in the back end's benches; loads with one inverter per
       side (nfet 2 µm, pfet 4 µm, L 0.15 µm) and 99 fF of wiring
   * - ctlp[4:0], ctln[4:0]
     - in
     - decision of step 5 − k, held to the end of the frame; all low while
       sample is high
     - 50 ps edges in the sizing's settling decks, the SAR model's 20 ps
       ramps in the back end's benches. Each of ctlp[4:1] and ctln[4:1]
       loads with two driver inverters (nfet 2.5 µm, pfet 5 µm,
       L 0.15 µm) and 51 fF to 63 fF of wiring, ctlp[0] and ctln[0] with
       one inverter and 4.2 fF. From standard cells, whose edges into this
       load are slower, the DAC settles less in the window and more codes
       of the back end read wrong at tt and ss
   * - topp, topn
     - out
     - top plates, to the comparator inputs
     - in the back end, the comparator's input pair (eight nfet fingers of
       5.35 µm, L 0.35 µm, per plate) and 12.5 fF of its wiring
   * - vrefp, vrefn
     - in
     - DAC references, vrefp 0.641 V for 1.2 Vpp with vrefn at vss
     - ideal sources; each feeds 72 switch fingers (nfet 5 µm) and 233 fF
       (vrefp) or 252 fF (vrefn) of wiring. A source resistance adds to
       that of the references' wiring, which already leaves the 16 C0 step
       unsettled in the window (see "Sizes")
   * - vdd, vss
     - supply
     -
     - ideal sources

Circuit
-------

Each side holds the groups 16, 8, 4 and 2 C0 as two equal halves (a and b),
the 1 C0 unit and the termination unit, which is tied to vrefn and never
switched. The MIM top plate is the top-plate node and the metal3 bottom plate
is driven.

Each top plate is sampled through a transmission gate of nfet_01v8_lvt and
pfet_01v8_lvt devices from vinp or vinn. The side's two inverters turn sample
into hold (sample inverted, on the pfet gates) and track (on the nfet gates),
so the gate is closed while sample is high.

Every half group and every 1 C0 unit has its own driver. A driver is two
inverters in series (control to G_off, G_off to G_on) and two nfet_01v8
switches, one from the bottom plate to the rail selected while the control is
high (gated by G_on) and one to the other rail (gated by G_off). NMOS
switches are used on both rails, because a PMOS with its source near 0.64 V
barely conducts at ss. When a control rises, G_off falls an inverter delay
before G_on rises, so the switches break before they make (in the extracted
run at ss both are off for about 50 ps). When the controls fall at the start
of sampling, G_off rises before G_on falls, so both switches conduct for
about an inverter delay and draw a short current between vrefp and vrefn.
That current was not measured.

.. list-table:: Drivers, for each k (group 2^k C0) and the 1 C0 units
   :header-rows: 1

   * - Driver
     - Control
     - Rail while sampling
     - Rail with the control high
   * - p side, a half of group k (k = 4 to 1)
     - ctlp[k]
     - vrefp
     - vrefn
   * - p side, b half of group k
     - ctln[k]
     - vrefn
     - vrefp
   * - n side, a half of group k
     - ctln[k]
     - vrefp
     - vrefn
   * - n side, b half of group k
     - ctlp[k]
     - vrefn
     - vrefp
   * - p side, 1 C0 unit (p1)
     - ctln[0]
     - vrefn
     - vrefp
   * - n side, 1 C0 unit (n1)
     - ctlp[0]
     - vrefn
     - vrefp

After decision s (s = 1 to 5) the SAR logic asserts ctlp[5 − s] when topp was
higher, else ctln[5 − s]. The higher side then moves its vrefp half of the
group to vrefn and the lower side moves its vrefn half to vrefp, so the
differential step is 2^k LSB and the common mode does not move. For the 1 C0
group only the lower side's unit moves, to vrefp, which raises the common mode
by about vref/64 (10 mV) before the sixth decision.

.. list-table:: Switching after each decision, topp higher (ctlp asserted)
   :header-rows: 1

   * - Decision
     - Control
     - topp side
     - topn side
     - Differential step
   * - 1
     - ctlp[4]
     - p16a to vrefn
     - n16b to vrefp
     - −16 LSB
   * - 2
     - ctlp[3]
     - p8a to vrefn
     - n8b to vrefp
     - −8 LSB
   * - 3
     - ctlp[2]
     - p4a to vrefn
     - n4b to vrefp
     - −4 LSB
   * - 4
     - ctlp[1]
     - p2a to vrefn
     - n2b to vrefp
     - −2 LSB
   * - 5
     - ctlp[0]
     - none
     - n1 to vrefp
     - −1 LSB

With topn higher the roles of the sides swap (ctln[k], n a half to vrefn, p b
half or p1 to vrefp) and the steps are positive.

Sizes
-----

All sizes come from ``tclsh sizing/size.tcl`` (see the sizing chapter).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - unit capacitor
     - cap_mim_m3_1, 8.50 µm square, 149.65 fF, 32 C0 = 4.789 pF per side
   * - sampling gate, nfet_01v8_lvt
     - 6 fingers of 3.60 µm, L = 0.15 µm
   * - sampling gate, pfet_01v8_lvt
     - 11 fingers of 3.95 µm, L = 0.35 µm
   * - sample inverters, hold and track
     - nfet 2 µm, pfet 4 µm, L = 0.15 µm
   * - driver switch, each rail
     - nfet_01v8, 4 fingers of 5.00 µm, L = 0.15 µm
   * - driver inverters
     - nfet 2.5 µm, pfet 5 µm, L = 0.15 µm

The switch width is chosen by simulation. ``sizing/cdac.tcl`` writes one
ngspice deck at ss, 1.62 V, 125 °C that holds a driver for every width from
1 µm to 40 µm, each inverter at an eighth of the switch width. Each width
drives a rising and a falling copy of the largest half group (8 C0 at cap
high) in series with the rest of its side (24 C0 plus Cp) to ground. The
control rises in 50 ps, and each top-plate error is read 0.75 ns after the
control's 50 % point, at the end of the settling window of the timing budget.
The two errors add in the differential voltage, so their sum must be within a
quarter LSB (4.69 mV). The narrowest width that meets it is 20 µm, with
4.38 mV; 19 µm gives 4.77 mV.

The sizing deck is lumped (ideal capacitors, references and wiring), so
``sizing/top_plate.tcl`` repeats the settling on the extracted cdac with its
resistors (``sizing/benches/cdac_settling.sp``, about two minutes on one
core). At ss, 1.62 V, 125 °C and cap high, with the inputs sampled at 0.9 V,
ctlp[4] rises in 50 ps and v(topp) − v(topn) is read 0.75 ns after its 50 %
point and again 2.5 ns later.

.. list-table:: 16 C0 settling at ss, runs of 2026-12-21
   :header-rows: 1

   * - Netlist
     - Error after 0.75 ns
   * - lumped sizing deck, 20 µm switches
     - 4.38 mV
   * - extracted, resistors merged away
     - −4.03 mV
   * - extracted with resistors (build/top_plate/20261221-040939)
     - 11.06 mV
   * - extracted with resistors, those of vrefp and vrefn shorted
     - −2.27 mV

The extracted cell does not settle to the 4.69 mV limit in the window. The
cause is the resistance of the reference wiring: each driver row takes vrefp
and vrefn from a 0.3 µm metal2 line that is fed at one end, so the far
drivers see tens of ohms in series with their switches. Wider switches do not
help; a trial with 32 µm switches and the same wiring gave 9.38 mV. The check
stays in ``make check`` as a listed miss of ``sizing/top_plate.tcl``, which
prints it and does not count it, until the reference lines are strapped
(design review D2).

Top-plate parasitic
-------------------

The hand Cp of the sizing is compared with the extracted cells by
``tclsh sizing/top_plate.tcl`` (``make top-plate``, also part of
``make check``). An ngspice AC run at tt drives the top plates of the
extracted cdac differentially at 1 MHz, with sample low and all controls low,
and reads each top plate's capacitance. The switched part (the groups and the
termination unit, MIM by the kit's formula plus their extracted wiring) is
subtracted, which leaves the cdac's parasitic, sampling gate included. A
second AC run on the extracted comparator in reset reads its differential
input capacitance. Their sum must be within 15 % of the hand Cp.

.. list-table:: Run of 2026-12-21, build/top_plate/20261221-020206, unit side 8.50 µm
   :header-rows: 1

   * - Quantity, per side
     - Hand
     - Extracted
   * - top plate in hold
     -
     - 5105.1 fF
   * - groups and termination
     -
     - 5001.0 fF
   * - cdac parasitic (gate and wiring)
     - 113.3 fF
     - 104.1 fF
   * - comparator input
     - 149.2 fF
     - 149.5 fF
   * - Cp
     - 262.5 fF
     - 253.6 fF (ratio 0.966)

The first comparison, at a unit side of 7.75 µm, gave 246 fF against a hand
Cp of 166.8 fF (ratio 1.47). The hand model then had 10 fF of wiring and the
closed-form input capacitance of the pair (104.1 fF). Two corrections were
made. The comparator's input capacitance is now the chosen candidate's
simulated value (127.2 fF, an AC run of the schematic in reset), and the
wiring is 7.65 fF per µm of unit side for the array (dummies, substrate and
twice the coupling between the top plates, which grew in proportion to the
side between the extractions at 5.75 µm and 7.75 µm), plus 13 fF for the
sampling gate and 22 fF for the comparator's input wiring. The wiring keeps
its value at every corner, because it is extracted once at nominal, so the
gain error counts the ±15 % spread on the device part of Cp only. C0 then grew
from 7.75 µm to 8.50 µm for the ±1.5 % hand gain error.

Linearity bench
---------------

``benches/linearity.tcl`` is the command bench of the dnl and inl rows. Signoff
runs it once per corner on the extracted cdac (parasitics "rc"). It reads the
netlist with the reader of ``benches/capacitance.tcl``, takes each MIM device
by the kit's formula ca·(w + dw)·(l + dw) at the run's capacitor corner, adds
the extracted coupling, and sums the capacitance from each top plate to every
other net. Every net on a top plate must have a role: a bottom plate (vrefp or
vrefn by the switching state), a driver gate or a control (vdd or 0 with its
control), the other top plate, or a fixed net (references, supplies, inputs,
the sampling-gate nets and the substrate). A net without a role, a group
without its MIM, or a MIM with its bottom plate on a top plate stops the
bench.

The conversion runs on both sides at once. The charge of each top plate is
frozen in the sampling state, and at each decision a 2×2 solve, which
includes the coupling between the top plates, gives both top-plate voltages.
The 63 transitions are found by bisection of the differential input to about
1e-10 LSB. DNL and INL are taken against the endpoint line (LSB =
(T63 − T1)/62) and printed as the signed value of largest magnitude. The MOS
capacitance of the sampling gates is not in the extracted capacitors. It only
scales every step and so cannot move DNL or INL against the endpoint line,
but it makes the bench's LSB larger than the converter's (19.72 mV against
18.75 mV at nominal); the gain belongs to the gain_error row.

The weights below are MIM plus extracted wiring, from the sign-off run of
2026-12-21 (``build/signoff/sar_backend/spec/linearity/*/linearity.txt``).
The two sides came out alike to the last digit, because the n side is the
image of the p side. The wiring of each unit (about 6.6 fF, 4.4 % of the MIM
at nominal) is mostly Magic's metal4 to metal3 count over the MIM that the
primitives chapter describes, and it is the same for every unit, so it
scales the weights without making them unequal.

.. list-table:: Extracted weights per half group, fF, both sides alike
   :header-rows: 1

   * - Group
     - cap low (ff)
     - nominal (tt)
     - cap high (ss)
   * - p16a, n16a
     - 1096.20
     - 1251.16
     - 1418.32
   * - p16b, n16b
     - 1094.70
     - 1249.66
     - 1416.82
   * - p8a, n8a
     - 547.54
     - 625.02
     - 708.60
   * - p8b, n8b
     - 547.49
     - 624.97
     - 708.55
   * - p4a, n4a
     - 273.77
     - 312.51
     - 354.30
   * - p4b, n4b
     - 273.84
     - 312.58
     - 354.37
   * - p2a, n2a
     - 136.86
     - 156.23
     - 177.13
   * - p2b, n2b
     - 136.89
     - 156.26
     - 177.15
   * - p1, n1
     - 136.87
     - 156.24
     - 177.13

.. list-table:: dnl and inl rows, sign-off run of 2026-12-21
   :header-rows: 1

   * - Corner
     - dnl_lsb
     - inl_lsb
     - Worst code
   * - tt
     - +0.0053
     - −0.0053
     - 31
   * - ss
     - +0.0046
     - −0.0046
     - 31 and 32
   * - ff
     - +0.0061
     - +0.0061
     - 32 and 33

The largest group error is +0.085 % (p16a at cap low), which comes from the
extracted wiring of the 16 C0 halves, whose two halves differ by 1.5 fF.

Second simulation
-----------------

The 16 C0 step is simulated once in ngspice on the extracted cdac at tt
(``sizing/benches/cdac_step.sp``, run by ``sizing/top_plate.tcl``). The
inputs are sampled at 0.9 V, sample falls at 8 ns and ctlp[4] rises at 12 ns;
v(topp) − v(topn) is read at 11.9 ns and 19.9 ns. The resistors of the rc
netlist are shorted (the pieces of each net merged), because the settled step
does not depend on them and the rc transient runs for over 25 minutes. The
step must be within 2 % of the bench's value from the same netlist.

.. list-table:: Run of 2026-12-21, build/top_plate/20261221-020206
   :header-rows: 1

   * - Quantity
     - Linearity bench
     - ngspice
     - Ratio
   * - 16 C0 step, v(topp) − v(topn)
     - −315.52 mV
     - −313.96 mV
     - 0.9950

The ngspice step is 0.5 % smaller, because the junction and overlap
capacitance of the sampling gates loads the top plates in the transient and
is not in the bench.

Layout
------

``layout/cdac.tcl`` places ``cap_array`` at the centre and draws the p side's
sampling gate, sample inverters and nine drivers in a band above the array.
The n side is the same drawing turned by 180 degrees about the array centre,
as in ``cap_array``, so the two sides see the same wiring. Each driver's
output drops on metal4 onto its own bottom-plate bus. topp runs down a metal3
riser to the left of the bottom-plate tracks and buses, then on metal4 into
the array's top-plate bus, and crosses only its own side's tracks. The
controls and sample run in a channel above the band and down a side channel
to the other side's drivers. vrefp, vrefn and vdd are 1 µm metal4 loops round
the cell, and the guard ring ties the substrate and the dummies to vss. Every
port is labelled on metal drawn in the cell, and every internal net of the
netlist carries a label, so the extracted netlist names them all.

The cell is 118.58 µm by 179.62 µm (21,299 µm² as drawn; signoff reports 21,374 µm²). The extracted coupling from
a top plate to the other side's bottom plates is about 0.9 fF, all of it
inside the array, and the drivers' gate and control nets add 0.03 fF.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - msb_unit_layout
     - the p16a unit at site 1 8 is left out of the drawn array only
     - lvs (cap_array and cdac)
   * - msb_unit_design
     - the same unit left out of the drawn array and xp16a8 out of the array
       netlist, built with ``make -o build/sizes.tcl`` because the sizing's
       count check refuses 63 units
     - spec:dnl (dnl −1.000 LSB, code 32 missing, at tt, ss and ff)

The plan's estimate for ``msb_unit_design`` was about −0.6 LSB at code 32.
The bench finds code 32 missing: with seven units in p16a the p side's MSB
step is 15.23 LSB, while its lower groups, each scaled by 32/31, add up to
15.24 LSB, so an input just above mid-scale converts to 33.

Layout primitives
=================

Each primitive is a Magic Tcl generator with its own hand-written netlist,
and is a cell of the sign-off configuration. The generators run from the
repository root in batch mode, read their sizes from ``build/sizes.tcl``,
stop with an error on a missing or off-grid size or on any error of Magic's
DRC, and write ``build/mag/CELL.mag`` and ``build/gds/CELL.gds``.

.. code-block:: sh

   magic -dnull -noconsole \
       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pair_cc.tcl

Every port is labelled on metal drawn in the cell itself. Sizes are on the
5 nm grid. A generator prints the error count of Magic's DRC as a warning and
still writes the cell, because the sign-off DRC judges every cell and a
planted spacing fault must reach it as a built layout.

guard_ring
----------

A closed tap ring: tap diffusion, local interconnect and metal1 run along the
whole loop, with tap contacts and mcon strips on all four sides.
The side strips stop 0.2 µm short of the corners so that the contact arrays
never cross a corner. The ring is drawn by the procedure
``guard_ring::draw x1 y1 x2 y2 ?width?`` around an inner box in µm (default
width 0.6 µm), which other generators call after sourcing
``layout/guard_ring.tcl``. The standalone cell has a 5 µm by 5 µm inner box.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - vss
     - metal1
     - the ring

The ring has no devices. The ``lvs`` check of ``signoff`` refuses a schematic
without devices, so ``layout/match_deviceless.tcl`` extracts the ring with
Magic and matches its ports and its empty device list against
``netlist/guard_ring.spice`` instead (``tests/match.test``). This stands in a
``tool:`` row of the pending list.

pair_cc
-------

The cross-coupled nfet_01v8 differential pair. Each device is split into
units of two fingers that share a drain, and the units are placed in two rows,
ABBA over BAAB, repeated ``quads`` times along the rows. Neighbouring units
share their source diffusion. Every shape is drawn together with its copy
turned by 180° about the cell's centre, which maps device A onto device B,
so both drains and both gates have exactly the same wire lengths and via
counts. The drains run on metal2 in the channel between the rows and the gates
on metal2 outside them, and metal3 risers at the sides join the two rows.

Each row ends in a dummy finger. Its gate is tied to vss, its inner diffusion
is the shared source ``s``, and its outer diffusion is strapped to the ring.
Tying both sides of a dummy to ``s`` was tried first and was dropped, because
Magic then gave one dummy the whole source diffusion area in the extracted
netlist. The pair is enclosed by a guard ring drawn with
``guard_ring::draw``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - da, db
     - metal3
     - drains of devices A and B
   * - ga, gb
     - metal3
     - gates of devices A and B
   * - s
     - metal2
     - common source
   * - vss
     - metal1
     - substrate, the guard ring

``netlist/pair_cc.spice`` holds one nfet_01v8 line per finger (``xa1`` to
``xa8``, ``xb1`` to ``xb8``) and per dummy (``xd1`` to ``xd4``), which is what
Magic extracts, so the geometry factor of the threshold mismatch is that of
one finger in simulation too. The sizing script rewrites the ``w`` and ``l``
of every line and checks the number of fingers. With ``quads`` of 2 the
netlist needs eight more lines per device, by hand.

With the sizes of ``sizing/size.tcl`` (eight fingers of 5.35 µm by 0.35 µm)
the cell measures 14.02 µm by 19.80 µm to the ring's outer edge. Its
``signoff`` area figure, which includes the implant beyond the ring, is
286.11 µm², from ``signoff run signoff/sar_backend.toml``.

cap_array
---------

The differential unit-capacitor array of the CDAC. It holds 100
cap_mim_m3_1 squares of the side that ``sizing/size.tcl`` gives (8.50 µm,
149.65 fF at nominal capacitance) on a 10 by 10 grid: 64 active units in the
8 by 8 core and a ring of 36 dummy units around it. Each side holds the
halves a and b of the 16 C0, 8 C0, 4 C0 and 2 C0 groups, the 1 C0 unit and
the termination unit, 32 units in all. The top plates (capm) of a side are
joined to ``topp`` or ``topn``, and the metal3 bottom plates of each half
group to a port of their own. Both plates of every dummy are on ``vss``.

Placement
~~~~~~~~~

The placement is the map ``layout/cap_array.map``, which the generator, the
placement tests (``tests/placement.test``) and the layout check all read. It
is shown below with the bottom row 0 and the left column 0, as in the
layout; ``d`` is a dummy.

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Row    0      1      2      3      4      5      6      7      8      9
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
9      d      d      d      d      d      d      d      d      d      d
8      d      p16a   n16b   n16a   p16b   n16b   p16a   p16b   n16a   d
7      d      p16b   n16a   n16b   p16a   n16a   p16b   p16a   n16b   d
6      d      p8b    n8b    n8a    p8a    n8b    p8b    p8a    n8a    d
5      d      p4b    n4b    n1     p2b    n2a    pterm  p4a    n4a    d
4      d      p4a    n4a    nterm  p2a    n2b    p1     p4b    n4b    d
3      d      p8a    n8a    n8b    p8b    n8a    p8a    p8b    n8b    d
2      d      p16b   n16a   n16b   p16a   n16a   p16b   p16a   n16b   d
1      d      p16a   n16b   n16a   p16b   n16b   p16a   p16b   n16a   d
0      d      d      d      d      d      d      d      d      d      d
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Each core column holds one side, and the n side is the p side turned by 180°
about the array centre. The centroid of each side lies exactly at the centre,
so a linear gradient in x or in y moves both sides alike. The centroids of
the half groups, in unit pitches from the centre, are:

.. list-table::
   :header-rows: 1

   * - Half groups
     - Offset x
     - Offset y
   * - 16a, 16b, 8a, 8b
     - 0
     - 0
   * - 4a, 4b
     - −0.5 (p), +0.5 (n)
     - 0
   * - 2a, 2b
     - ±0.5
     - ±0.5
   * - 1 C0, termination
     - +1.5 (p), −1.5 (n)
     - ±0.5

Every half group of two or more units and both 2 C0 halves lie within half a
pitch of the centre in each axis. The 1 C0 and termination units do not: a
one-unit group can only meet that rule on one of the four sites next to the
centre, and those hold the 2 C0 halves of both sides. This is the listed miss
``place-7`` of ``tests/placement.test``. A gradient of g per pitch moves the
1 C0 unit by 1.5·g of its value, which is far below the mismatch of one
unit.

The routing is symmetric by a half turn about the centre rather than by a
reflection. Common centroid puts units of each side on both halves of any
axis through the centre, so each top-plate net must cross every such axis,
and a reflection would place both top-plate nets on the same point of its
axis.

Routing
~~~~~~~

Each active unit has a metal3 tab below its capm with a via2 down to a
metal2 track under its own column, one track for each group that the column
holds (six in every column). Under the units the tracks are shielded from
the top plate by the bottom plates themselves. The tracks of the p side leave
the array upwards and meet ten metal3 buses above it, one for each group,
which run to the right edge where the ports are labelled. The n side is the
turned image and leaves downwards to the left edge.

A metal4 strip over the right part of each p column joins the contacts of
its units and the top-plate bus above the dummy row. The strips run only over
units of their own side and over dummies, so no top-plate wire crosses a
bottom plate of the other side. A dummy ties its top plate through metal4 and
via3 to a tab of its own bottom plate, and through via4 to a metal5 loop over
the dummy ring that carries ``vss``. The contact of a dummy leaves the strip's
lane free. No dummy depends on another for its connection, so a missing dummy
leaves the cell's netlist unchanged.

The array has no substrate tap of its own; the guard ring of the CDAC ties
the substrate. ``signoff`` names the floating substrate ``untied_substrate``
in the extracted netlist and ties it to ground.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - unit pitch, x
     - 7.25 µm (capm gap 1.5 µm: bottom-plate spacing of 1.2 µm plus both
       enclosures)
   * - unit pitch, y
     - 7.65 µm (capm gap 1.9 µm: the 0.5 µm bottom-plate tab and the
       1.34 µm from metal3 to an unrelated capm)
   * - metal4 over the contact of an active unit
     - 5.36 µm square
   * - cell, to the outer buses
     - 70.60 µm by 93.60 µm

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - topp, topn
     - metal4
     - top plates of the p and n sides, towards the comparator
   * - p16a, p16b, p8a, p8b, p4a, p4b, p2a, p2b, p1, pterm
     - metal3
     - bottom plates of the p side's half groups, the 1 C0 unit and the
       termination unit, at the right end of the upper buses
   * - n16a to nterm
     - metal3
     - the same for the n side, at the left end of the lower buses
   * - vss
     - metal5
     - both plates of every dummy

``netlist/cap_array.spice`` holds one line per unit, named after its group
(``xp16a1`` to ``xp16a8`` and so on) and ``xd1`` to ``xd36`` for the dummies.
The sizing script rewrites ``w`` and ``l`` of every line and checks the
count of active units and dummies.

The cell is signed off with ``parasitics = "c"``, because Magic's resistance
extraction fails on cells without MOS devices. ``signoff run
signoff/sar_backend.toml`` passes drc, lvs (100 devices and 23 ports) and pex
(831.6 fF of wiring), with an area figure of 6671.8 µm².

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

``benches/capacitance.tcl`` reads an extracted netlist of the array and
prints, for each half group, the MIM capacitance by the kit's formula
ca·(w + dw)·(l + dw) at a chosen capacitor corner, the extracted wiring
capacitance between the group's bottom plates and its own top plate, and
their total. It also prints each top plate's capacitance to every other net
and the half group whose weight per unit deviates most from its side's
mean. Pieces of a net (``NET__piece``) are folded into the net, a resistor of
1 Ω or less joins two nets, and one of 10¹² Ω or more is left out, which is
how ``signoff`` ties a floating substrate to ground. Every other line that it
cannot read stops it. The linearity bench of the CDAC builds on it.

.. code-block:: sh

   make capacitance     # signoff extract, then the reader with -hand

The hand comparison holds the MIM part of each group to ca·(s + dw)²·N at
nominal capacitance within ±2 %, and the total to the same plus the metal4
cover of each unit. Magic counts the metal4 over a MIM as metal4 to metal3
overlap although the capm lies between them and shields it. At the kit's
nominal 84.03 aF/µm² the 8.11 µm cover gives 5.527 fF per unit, and its edges
add about 1.1 fF more, so the extracted total of every group is 4.4 % to
4.5 % above the MIM value. The excess is the same per unit within 0.1 %, so
it scales every weight alike and leaves the linearity unchanged. The values
below are from ``make capacitance`` at this revision (8.50 µm units).

.. list-table::
   :header-rows: 1

   * - Group
     - Hand MIM
     - MIM ratio
     - Extracted total
     - Total ratio (with cover)
   * - 16a, each side
     - 1197.16 fF
     - 1.0000
     - 1250.97 fF
     - 1.0077
   * - 16b
     - 1197.16 fF
     - 1.0000
     - 1249.59 fF
     - 1.0066
   * - 8a, 8b
     - 598.58 fF
     - 1.0000
     - 624.97, 624.93 fF
     - 1.0069, 1.0068
   * - 4a, 4b
     - 299.29 fF
     - 1.0000
     - 312.48, 312.54 fF
     - 1.0069, 1.0071
   * - 2a, 2b, 1 C0, termination
     - 149.65 fF
     - 1.0000
     - 156.23 to 156.27 fF
     - 1.0068 to 1.0071

The largest deviation of a weight per unit from its side's mean is +0.068 %
(16a, both sides). Each top plate has 21.93 fF to ``vss``, 11.89 fF to the
substrate, 14.12 fF to the other top plate and 0.95 fF in all to the other
side's bottom plates (at most 0.24 fF, to 16b). The coupling between the top
plates runs between the metal4 of neighbouring columns of opposite sides.
At 5.75 µm units the same parts were 15.57, 8.51 and 9.92 fF, which is how
the sizing's wiring term of 7.65 fF per µm of unit side was found (see the
CDAC chapter).

mirror_p
--------

The pfet_01v8 mirror of the comparator's bias. The reference device A is
diode-connected: its drain and gate are ``ibias``, and it carries the 10 µA
that the outside draws out of that pin. The output device B shares the gate
and feeds its current out of ``out`` into the NMOS diode of the preamplifier
tail. The ratio is 1. Both sources and the n-well are on ``vdd``.

The fingers lie in one row in units of two fingers that share a drain, A B B A
for each four fingers of a device, so that both devices share a centroid. A
dummy finger ends the row on both sides with its gate and both diffusions on
``vdd``. The active gates are joined by a poly bar above the row, contacted
over the inner source columns. The A drains and the gate contacts run up on
metal1 to the ``ibias`` line and the B drains to the ``out`` line, both on
metal2. The sources and the dummies run down on metal1 into the ring. The row
lies inside an n+ tap ring in an n-well, drawn by ``guard_ring::draw`` with
kind ``n``, which is signed off here rather than as a cell of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ibias
     - metal2
     - drain and gate of the reference, 10 µA drawn out of the pin
   * - out
     - metal2
     - drain of the output device
   * - vdd
     - metal1
     - sources, dummies and the n+ ring

With the sizes of ``sizing/size.tcl`` (four fingers of 1.5 µm by 3.5 µm for
each device) the cell measures 41.82 µm by 6.13 µm to the ring's outer edge.
``netlist/mirror_p.spice`` holds one line per finger (``xa1`` to ``xa4``,
``xb1`` to ``xb4``) and per dummy (``xd1``, ``xd2``). The cell is signed off
with ``parasitics = "rc"``. ``signoff run signoff/sar_backend.toml`` passes
drc, lvs (10 devices and 3 ports) and pex (55.6 fF and 495 resistors of
wiring), with an area figure of 273.75 µm².

Layout check
------------

Extraction cannot see a missing dummy or an open guard ring, because LVS
drops shorted dummies and a ring with a gap is still tied through its metal.
``layout/check_layout.tcl`` is a Magic script that reads each built layout
from ``build/gds``, flattens it, and compares its paint with what the
generator's own plan expects. Each generator has a ``plan`` procedure that
computes, from ``build/sizes.tcl`` and, for the array, from the map, where
each dummy must be and where each ring runs, without reading the drawn
layout.

.. code-block:: sh

   make check-layout

.. list-table::
   :header-rows: 1

   * - Finding
     - Reported when
   * - ``dummy missing``
     - a dummy site of the array holds no capm square of the unit's size, or a
       finger row lacks the channel of its dummy finger at either end; the
       place is the site or the row end, with what was found (nothing, part
       of the unit, or a larger shape)
   * - ``guard ring open``
     - the ring's tap diffusion (with its contacts) does not form one closed
       loop around the box that holds the cell's devices; the place is the
       extent of the gap

The ring test floods the space around the ring and fails when the flood
reaches the inner box. Diagonal steps are allowed, so two pieces of tap that
meet only at a corner count as open, as they are in the layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Dummies checked
     - Rings checked
   * - guard_ring
     - none
     - the p+ ring
   * - pair_cc
     - both ends of both rows
     - the p+ ring
   * - cap_array
     - the 36 sites of the dummy ring
     - none
   * - mirror_p
     - both ends of the row
     - the n+ ring in the n-well

A missing or unreadable layout, a layout without the named cell, or a line of
the flattened layout that the script cannot read makes the check fail.
``tests/layout_check.test`` runs it on every clean cell and on damaged copies
of the built layouts: an array dummy removed, an array dummy cut to half its
size, a dummy finger of pair_cc and of mirror_p removed, and a gap cut in the
p+ rings of pair_cc and of the standalone ring and in the n+ ring of
mirror_p.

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
5 nm grid.

guard_ring
----------

A closed p+ substrate tap ring: tap diffusion, local interconnect and metal1
run along the whole loop, with tap contacts and mcon strips on all four sides.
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

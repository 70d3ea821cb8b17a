Sign-off
========

The library is signed off by the ``signoff`` command installed on the
machine, configured in ``signoff/sar_backend.toml``. That file includes the
locked specification ``signoff/sar_backend.limits.toml``, which is kept equal
to the project's lock and is never edited here. The kind is ``analog`` and the
kit ``sky130``.

.. code-block:: sh

   signoff run signoff/sar_backend.toml

Each listed cell is checked for DRC (the kit's KLayout deck and Magic's full
rules), LVS against its hand-written netlist (Magic extraction and netgen),
and extraction of the netlist with parasitics that the benches simulate.
The cells are ``pair_cc``, ``guard_ring``, ``cap_array``, ``mirror_p``,
``comparator``, ``cdac`` and ``sar_backend``. ``sar_backend`` has no layout
yet (``layout = ""``), so the command only notes it and runs its rows on its
schematic, as the items ``ROW/schematic``, while the rows themselves stay
pending.
``cap_array`` is extracted with capacitance only (``parasitics = "c"``),
because Magic's resistance extraction fails on cells without MOS devices.
``comparator`` is extracted with capacitance only to keep the offset rows
within CI's time (see the comparator chapter), and the others with
resistance too.
Every ngspice run of the sign-off uses one thread, and every run includes
``benches/sar_logic.spice``, the SAR model of the block's benches. The
results are written to ``build/signoff/sar_backend/report.json``.

Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means
that every failing item is on the pending list.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - R, C
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - nominal
   * - ss
     - ss
     - 1.62 V
     - 125 °C
     - high
   * - ff
     - ff
     - 1.98 V
     - −40 °C
     - low

Benches
-------

Two benches run on the extracted ``comparator``, one on the extracted
``cdac`` and two on ``sar_backend``, described in the comparator, CDAC and
back-end chapters.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Rows
   * - ``offset``
     - ``benches/offset.sp``
     - ``offset`` (ss, 40 samples, mean ± 3σ within ±9 mV) and the stretch
       row ``offset_1v5`` (the same at 1.5 V)
   * - ``decision``
     - ``benches/decision.sp``
     - ``decision_time`` (tt, ss and ff, at most 1.5 ns)
   * - ``linearity``
     - ``tclsh benches/linearity.tcl``, a command bench on ``cdac``
     - ``dnl`` and ``inl`` (tt, ss and ff, within ±0.25 LSB)
   * - ``conversion``
     - ``benches/conversion.sp``
     - ``carry_codes`` (tt and ss, no wrong code), ``gain_error`` (tt, ss
       and ff, within ±2 %), ``conversion_time`` (tt, ss and ff, at most
       12 ns) and the stretch row ``energy`` (tt, at most 1.0 pJ)
   * - ``kickback``
     - ``benches/kickback.sp``
     - ``kickback`` (tt, ss and ff, at most 2 mV)

Pending list
------------

``signoff/pending`` holds every figure not yet met and every row, cell,
bench, fault and view of the specification that is not built yet, one row
each with its reason. Rows with keys ``sar_backend:...`` are judged by the
command. Rows with keys ``unbuilt:...`` name parts that the command does not
judge. Locked rows may be dropped or narrowed as parts are built, and the only
rows that may be added are those whose reason starts with ``tool:``. CI
prints the list on every run. No release is cut while it holds a row.

Faults
------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is a
deliberate test bug. ``signoff run`` applies it to a copy of the project,
rebuilds with ``make`` and expects the named check to fail. A fault that the
run does not catch fails the sign-off.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``mim_spacing``
     - one active unit of ``cap_array`` drawn 1.2 µm higher, 0.7 µm below the
       dummy above it
     - ``drc`` (capm.2a)
   * - ``missing_dummy``
     - the dummy at site 0 6 of the array's ring left out, so that DRC and LVS
       still pass
     - ``make check-layout``, which prints ``dummy missing``
   * - ``open_guard_ring``
     - the tap diffusion of the ring of ``pair_cc`` cut across its left side
       for 0.5 µm, so that LVS still passes
     - ``make check-layout``, which prints ``guard ring open``
   * - ``half_input_w``
     - device A of ``pair_cc`` conducts on half its width: the gates of its
       four upper-row fingers are strapped to the source net in layout and
       netlist alike, so LVS still passes
     - ``spec:offset``
   * - ``short_outputs``
     - a metal2 bar joins the outp and outn lines of the comparator
     - ``lvs``
   * - ``msb_unit_layout``
     - the p16a unit at site 1 8 of ``cap_array`` left out of the layout only
     - ``lvs``
   * - ``msb_unit_design``
     - the same unit left out of the layout and of ``netlist/cap_array.spice``,
       so that LVS still passes
     - ``spec:dnl``

The ``half_input_w`` copy is rebuilt with ``make -o build/sizes.tcl``. The
sizing's own comparator runs simulate the pair netlist and reject the
planted pair (the decision at 1 mV goes the wrong way), so the copy keeps the
sizes it was given and remakes only the layouts. The ``msb_unit_design`` copy
is rebuilt the same way, because the sizing's count check refuses an array
netlist of 63 units.

Time in CI
----------

``.ci/run`` must end within 60 minutes on a machine of two cores. It is timed
on a fresh clone with an empty HOME, confined to two cores with
``taskset -c 0,1``, whenever a bench or a fault is added. The budget below was
set before the benches of the back end were written, from the run at the
CDAC's landing (39 min 15 s) and single runs of the new benches on one core.

.. list-table:: Wall time on two cores, in minutes
   :header-rows: 1

   * - Part
     - Budget
     - Measured
   * - ``make``: sizing, its netlist check and the layouts
     - 5
     - 2.3
   * - project tests (``tests/all.tcl``), of which the SAR model, the
       back-end benches on ideal blocks and the loop's tests
     - 10, of which 2
     - 2.1, of which 0.8
   * - ``sizing/compare.tcl``, layout check, capacitance, top-plate and
       comparator wiring comparisons
     - 3
     - 2.4
   * - ``signoff run``: lock, DRC, LVS and extraction
     - 3
     - 0.3
   * - ``signoff run``: offset rows, 80 samples at ss
     - 8
     - 3.5
   * - ``signoff run``: decision and linearity rows
     - 1
     - under 0.1
   * - ``signoff run``: conversion bench, tt, ss and ff
     - 6
     - 1.6
   * - ``signoff run``: kickback bench, tt, ss and ff
     - 1
     - 0.2
   * - ``signoff run``: faults, of which ``half_input_w`` with 40 offset
       samples
     - 8
     - 3.8
   * - total
     - 45
     - 16.2

The measured column is from ``.ci/run`` on a fresh clone of commit 60d315e
with an empty HOME and CI=true, under ``taskset -c 0,1``, which took
16 min 11 s while offset samples outside CI ran on the other six cores. Each
line's time comes from time stamps put on the run's output lines. The rows
of ``signoff run`` share the 5.4 minutes from the end of the extraction to
the start of the faults by the time their ngspice runs took (424 s for the
80 offset samples, 5.3 s a sample, 193 s for the three conversion runs and
29 s for the kickback transients). Of the comparisons, ``sizing/top_plate.tcl``
takes 1.0 minute and ``sizing/wiring.tcl`` 0.4 minutes.

The machine's speed varies. ``.ci/run`` on a fresh clone of the same commit
took 37 min 02 s on the machine of an earlier session while ``make loop``
shared its other cores, and 17 min 12 s here in the same conditions, with the
same figures each time. ``make loop`` itself is not part of CI.

For this budget the offset bench ramps over ±0.5 mV around the bisection
result instead of ±1 mV. On 40 samples at 1.62 V and at 1.5 V it gave the
same offsets as a ramp over ±1 mV at about 60 % of the time a sample (15.6 s
against 25.4 s on average, on a shared machine). The conversion bench runs
the block's schematic with a largest time step of 20 ps, about a minute a
corner on one core in the run above.

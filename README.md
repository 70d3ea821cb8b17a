# Biscal

Biscal is the 6-bit asynchronous SAR back end of a SAR-assisted cyclic ADC, and the library of layout primitives it is built from, on the SKY130 1.8 V devices. The back end samples the cyclic stage's residue on a top-plate-sampled CDAC and resolves it with a diode-loaded preamplifier and a StrongARM latch. Every device size comes from one sizing script, every layout from a Magic Tcl generator, and every cell is signed off after extraction over corners and mismatch.

The library currently holds the sizing script, four primitives, the comparator, the CDAC and the schematic of the back end with the benches of its conversion loop:

| Cell | Content |
|---|---|
| `pair_cc` | cross-coupled nfet_01v8 differential pair, fingers common-centroid (ABBA over BAAB), dummy fingers at both row ends, inside a substrate guard ring |
| `guard_ring` | closed p+ substrate tap ring around any box, or n+ tap ring in an n-well |
| `cap_array` | differential array of 64 cap_mim_m3_1 units in common-centroid half groups with their own bottom-plate ports, inside a ring of 36 dummies on vss |
| `mirror_p` | pfet_01v8 bias mirror, reference and output interdigitated, dummy fingers at both row ends, inside an n+ ring |
| `comparator` | diode-loaded preamplifier on `pair_cc`, output equaliser, PMOS-input StrongARM latch and non-inverting buffers, biased by `mirror_p`, inside one substrate ring |
| `cdac` | `cap_array` with an lvt transmission gate sampling each top plate and eighteen NMOS bottom-plate drivers for split-capacitor switching, inside one substrate ring |
| `sar_backend` | the back end, `cdac` and `comparator`, as a schematic; its conversion and kickback benches run it with an XSPICE model of the SAR logic (`benches/sar_logic.spice`) |

The rest of the back end (the block's layout, its views and the register file) is listed as unbuilt in `signoff/pending`. The reference manual is in `doc/`.

## Tools

- ngspice (one thread per run)
- Magic with the sky130A tech files
- netgen
- KLayout
- the sky130A kit under `PDK_ROOT` (default `/opt/pdk`)
- Tcl 8.6 with tcllib
- `signoff`, the sign-off command installed on the machine

`.ci/run` installs what it can from Debian's packages and stops with a message when a tool is still missing.

## Commands

| Command | Does |
|---|---|
| `make` | sizes the devices (`build/sizes.tcl`), fails when a committed netlist differs from the sizing, and builds every layout into `build/mag` and `build/gds` |
| `make check` | the project's tests (`tclsh tests/all.tcl`), the comparison of the hand calculations with ngspice (`tclsh sizing/compare.tcl`), the layout check, the capacitance comparison of the extracted array, the top-plate comparison of the extracted cdac and comparator, the comparator's junctions, wiring, decision, recovery and kickback in the sizing against its extraction (`tclsh sizing/wiring.tcl`), then `signoff run signoff/sar_backend.toml` |
| `make sizes` | rewrites the sizes in the hand-written netlists in place |
| `make candidates` | simulates every comparator candidate and fails unless the sizing's named choice is the first that meets every assertion (22 minutes on eight cores) |
| `make test` | the project's tests alone |
| `make compare` | the comparison of the sizing's hand values with ngspice alone |
| `make check-layout` | the dummy and guard-ring check of every built layout (`layout/check_layout.tcl` in Magic) |
| `make capacitance` | `signoff extract` of the array, then its group capacitances against the hand values (`tclsh benches/capacitance.tcl -hand`) |
| `make top-plate` | `signoff extract` of the cdac and the comparator, then the hand Cp against their ngspice AC runs, the 16 C0 step against the linearity bench and the 16 C0 settling at ss against a quarter LSB (`tclsh sizing/top_plate.tcl`), about a minute |
| `make wiring` | `signoff extract` of the comparator, then the sizing's junctions and wiring table against the extracted cell, the decision time at ss against the sizing's, and the sizing's recovery and kickback decks run on the extracted cell (`tclsh sizing/wiring.tcl`), about 20 s |
| `make loop` | `signoff extract` of the cdac and the comparator, then the conversion bench on them at tt, ss and ff in three forms of the cdac (`tclsh benches/loop.tcl`, options in `LOOP`); 44 minutes with `LOOP="-jobs 6"` on six cores, not part of `make check` |
| `make study` | the sampling-gate study at the three corners (`tclsh study/sampling.tcl`), not part of `make check` |

The test command is `make check`.

## Sign-off

`signoff run signoff/sar_backend.toml` is the project's sign-off. Its configuration includes the locked specification `signoff/sar_backend.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which holds every figure not yet met and every row, cell, bench and fault of the specification not yet built, each with its reason. CI prints that list on every run.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = guard_ring pair_cc cap_array mirror_p comparator cdac
NETLISTS = $(wildcard netlist/*.spice)
SIZING = $(filter-out sizing/compare.tcl sizing/top_plate.tcl sizing/wiring.tcl,$(wildcard sizing/*.tcl)) $(wildcard sizing/benches/comparator_*.sp) benches/decision.sp benches/conversion.sp benches/kickback.sp

all: build/sizes.tcl $(CELLS:%=build/gds/%.gds)

# fails when a committed netlist differs from the sizing
build/sizes.tcl: $(SIZING) $(NETLISTS)
	tclsh sizing/size.tcl -check 1

sizes:
	tclsh sizing/size.tcl

# every comparator candidate, 22 minutes on eight cores; the choice must come first
candidates:
	tclsh sizing/size.tcl -check 1 -candidates all

build/gds/guard_ring.gds: layout/guard_ring.tcl
	$(MAGIC) layout/guard_ring.tcl

build/gds/pair_cc.gds: layout/pair_cc.tcl layout/guard_ring.tcl build/sizes.tcl
	$(MAGIC) layout/pair_cc.tcl

build/gds/cap_array.gds: layout/cap_array.tcl layout/cap_array.map layout/placement.tcl layout/guard_ring.tcl build/sizes.tcl
	$(MAGIC) layout/cap_array.tcl

build/gds/mirror_p.gds: layout/mirror_p.tcl layout/guard_ring.tcl build/sizes.tcl
	$(MAGIC) layout/mirror_p.tcl

build/gds/comparator.gds: layout/comparator.tcl layout/pair_cc.tcl layout/mirror_p.tcl layout/guard_ring.tcl \
		build/sizes.tcl build/gds/pair_cc.gds build/gds/mirror_p.gds
	$(MAGIC) layout/comparator.tcl

build/gds/cdac.gds: layout/cdac.tcl layout/cap_array.tcl layout/comparator.tcl layout/pair_cc.tcl layout/mirror_p.tcl \
		layout/guard_ring.tcl build/sizes.tcl build/gds/cap_array.gds
	$(MAGIC) layout/cdac.tcl

check-layout: all
	$(MAGIC) layout/check_layout.tcl

# group capacitances of the extracted array against ca (s + dw)^2 N
capacitance: all
	signoff extract signoff/sar_backend.toml cap_array
	tclsh benches/capacitance.tcl -hand build/sizes.tcl build/extracted/cap_array.spice

# hand Cp against the extracted cdac and comparator, the 16 C0 step against
# the linearity bench and its settling at ss, about one minute
top-plate: all
	signoff extract signoff/sar_backend.toml cdac comparator
	tclsh sizing/top_plate.tcl

# the sizing's junctions and wiring of the comparator against its
# extraction, and its decision time at ss against the extracted cell's
wiring: all
	signoff extract signoff/sar_backend.toml comparator
	tclsh sizing/wiring.tcl

# the conversion bench on the extracted cdac and comparator, in three forms
# of the cdac at every corner; nine runs of 5 to 35 minutes, so outside CI.
# Options go in LOOP, for example LOOP="-corner ss -form rc -frames '63 16'"
LOOP =
loop: all
	signoff extract signoff/sar_backend.toml cdac comparator
	tclsh benches/loop.tcl $(LOOP)

test: build/sizes.tcl
	tclsh tests/all.tcl

compare: build/sizes.tcl
	tclsh sizing/compare.tcl

study: build/sizes.tcl
	tclsh study/sampling.tcl

check: all
	tclsh tests/all.tcl
	tclsh sizing/compare.tcl
	$(MAGIC) layout/check_layout.tcl
	signoff extract signoff/sar_backend.toml cap_array
	tclsh benches/capacitance.tcl -hand build/sizes.tcl build/extracted/cap_array.spice
	signoff extract signoff/sar_backend.toml cdac comparator
	tclsh sizing/top_plate.tcl
	tclsh sizing/wiring.tcl
	signoff run signoff/sar_backend.toml

clean:
	rm -rf build

.PHONY: all sizes candidates test compare study check check-layout capacitance top-plate wiring loop clean

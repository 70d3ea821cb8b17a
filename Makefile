PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = guard_ring pair_cc
NETLISTS = $(wildcard netlist/*.spice)

all: build/sizes.tcl $(CELLS:%=build/gds/%.gds)

# fails when a committed netlist differs from the sizing
build/sizes.tcl: sizing/size.tcl sizing/text.tcl $(NETLISTS)
	tclsh sizing/size.tcl -check 1

sizes:
	tclsh sizing/size.tcl

build/gds/guard_ring.gds: layout/guard_ring.tcl
	$(MAGIC) layout/guard_ring.tcl

build/gds/pair_cc.gds: layout/pair_cc.tcl layout/guard_ring.tcl build/sizes.tcl
	$(MAGIC) layout/pair_cc.tcl

test: build/sizes.tcl
	tclsh tests/all.tcl

compare: build/sizes.tcl
	tclsh sizing/compare.tcl

study: build/sizes.tcl
	tclsh study/sampling.tcl

check: all
	tclsh tests/all.tcl
	tclsh sizing/compare.tcl
	signoff run signoff/sar_backend.toml

clean:
	rm -rf build

.PHONY: all sizes test compare study check clean

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZING = designs/lesfa_amp/sizing.tcl
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all netlist layout tables gm size-first floor floor-centre screen size sweep accept signoff check-guard check-cuts check-segment wiring test clean

all: signoff

NETLIST_SOURCES = $(SIZING) lesfa/netlist.tcl lesfa/stage.tcl lesfa/files.tcl lesfa/sizing.tcl cells/lesfa_lvt_unit.spice

netlist: build/lesfa_pair_array.spice build/lesfa_amp.spice build/lesfa_amp_cs.spice build/lesfa_amp_operating.spice

build/lesfa_pair_array.spice: $(NETLIST_SOURCES)
	tclsh lesfa/netlist.tcl pair_array $(SIZING) $@

build/lesfa_amp.spice: $(NETLIST_SOURCES)
	tclsh lesfa/netlist.tcl amp $(SIZING) $@

build/lesfa_amp_cs.spice: $(NETLIST_SOURCES)
	tclsh lesfa/netlist.tcl amp_cs $(SIZING) $@

build/lesfa_amp_operating.spice: $(NETLIST_SOURCES)
	tclsh lesfa/netlist.tcl amp_operating $(SIZING) $@

layout: build/layout/lesfa_pair_array.mag

build/layout/lesfa_pair_array.mag: $(SIZING) layout/tiler.tcl $(wildcard cells/*.mag)
	LESFA_SIZING=$(SIZING) LESFA_LAYOUT=build/layout $(MAGIC) layout/tiler.tcl </dev/null

tables: build/tables/res_high_po.tbl

build/tables/res_high_po.tbl: signoff/lesfa_amp.limits.toml cells/lesfa_lvt_unit.spice cells/lesfa_res_unit.spice lesfa/tables.tcl lesfa/ngspice.tcl lesfa/limits.tcl
	bin/lesfa tables

gm: tables
	bin/lesfa gm

size-first: tables
	bin/lesfa size --first

floor: netlist
	bin/lesfa floor -record designs/lesfa_amp/floor_stage.json

floor-centre: tables
	bin/lesfa floor -centre lesfa_amp

screen: tables
	bin/lesfa screen

size: tables
	bin/lesfa size

sweep: tables
	bin/lesfa sweep

accept:
	bin/lesfa accept

signoff: netlist layout check-guard check-cuts
	signoff run signoff/lesfa_amp.toml
	bin/lesfa budgets
	bin/lesfa wiring lesfa_pair_array

check-guard: layout
	LESFA_CELL=lesfa_pair_array LESFA_CELL_PATH="build/layout cells" LESFA_OUT=build/check/guard $(MAGIC) layout/check_guard.tcl </dev/null

check-cuts: layout
	LESFA_CELL=lesfa_pair_array LESFA_CELL_PATH="build/layout cells" LESFA_OUT=build/check/cuts/lesfa_pair_array.gds $(MAGIC) layout/write_gds.tcl </dev/null
	$(PYTHON_EXE) layout/count_cuts.py build/check/cuts/lesfa_pair_array.gds lesfa_pair_array

wiring:
	bin/lesfa wiring lesfa_pair_array

check-segment:
	LESFA_CELL=lesfa_guard_segment LESFA_CELL_PATH=cells LESFA_OUT=build/check $(MAGIC) layout/extract_cell.tcl </dev/null
	tclsh lesfa/extracted.tcl build/check/lesfa_guard_segment.spice cells/lesfa_guard_segment.spice lesfa_guard_segment

test: tables netlist
	tclsh tests/all.tcl

clean:
	rm -rf build

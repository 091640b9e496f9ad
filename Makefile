# Himsi build: gm/ID tables, sizing of the worked case, schematics, netlists, layouts
PYTHON ?= python3
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CASE = design/worked_case.toml
TABLES = build/tables/manifest.json
SIZES = build/size/fdccii.tcl
NETLIST = build/netlist/fdccii.spice
GDS = build/layout/fdccii.gds
BENCHES = build/benches/conveyor.spice build/benches/conveyor_thd.spice

.PHONY: all tables size layout layout-only benches rules test signoff clean

all: tables size benches layout rules

tables: $(TABLES)
$(TABLES): himsi/tables.py
	$(PYTHON) -m himsi.cli tables --out build/tables

size: $(SIZES)
$(SIZES) $(NETLIST) &: $(TABLES) $(CASE) $(wildcard himsi/*.py)
	$(PYTHON) -m himsi.cli size $(CASE)

benches: $(BENCHES)
$(BENCHES) &: benches/conveyor.sch benches/conveyor_thd.sch design/fdccii.sym
	sh benches/netlist.sh build/benches

layout: $(GDS)
$(GDS): $(SIZES) $(wildcard layout/*.tcl)
	$(MAKE) --no-print-directory layout-only

layout-only:
	mkdir -p build/layout
	HIMSI_DEVICES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fdccii.tcl < /dev/null

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py --gds $(GDS) --top fdccii --fingers build/layout/fdccii.fingers --devices build/size/fdccii.json

test:
	$(PYTHON) -m pytest -q -rxX

signoff:
	signoff run signoff/himsi.toml

clean:
	rm -rf build

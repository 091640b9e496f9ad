# Himsi build: gm/ID tables, sizing of the worked case, schematics, netlists, layouts
# The tool runs in its own environment under build/, made from pyproject.toml on first use
BASE_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
PYTHON_EXE ?= python3
export PYTHON_EXE
# one thread a process: the sizing and the tests run their own pools of workers
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CASE = design/worked_case.toml
TABLES = build/tables/manifest.json
SIZES = build/size/fdccii.tcl
NETLIST = build/netlist/fdccii.spice
BIQUAD = build/netlist/biquad.spice
BIAS = build/netlist/bias.spice
GDS = build/layout/fdccii.gds
BIAS_SIZES = build/size/bias.tcl
BIAS_GDS = build/layout/bias.gds
BENCHES = build/benches/conveyor.spice build/benches/conveyor_thd.spice build/benches/ac.spice \
	build/benches/supply.spice build/benches/psrr.spice build/benches/noise.spice \
	build/benches/thd.spice build/benches/bias.spice build/benches/startup.spice \
	build/benches/stability.spice

.PHONY: all venv tables size biquad bias copies layout layout-only benches rules test signoff clean

all: tables bias size biquad benches layout rules

# Only the environment's presence is a prerequisite: sign-off rebuilds its faults in a copy of
# the project, where the files' times need not keep their order, and a fresh install there
# would need the network. After a change of pyproject.toml, run make venv. The install is not
# editable, because an editable one points at the tree it was made in, and a copy of the
# project would run the original's code; the tool runs as python -m from the project's root,
# where its own himsi comes first.
$(VENV)/installed:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q '.[test]'
	touch $@

venv:
	rm -f $(VENV)/installed
	$(MAKE) --no-print-directory $(VENV)/installed

tables: $(TABLES)
$(TABLES): himsi/tables.py | $(VENV)/installed
	$(PYTHON) -m himsi.cli tables --out build/tables

size: $(SIZES)
$(SIZES) $(NETLIST) build/size/fdccii.json &: $(TABLES) $(CASE) $(wildcard himsi/*.py) $(BIAS) | $(VENV)/installed
	$(PYTHON) -m himsi.cli size $(CASE)

# the trim and the biquad alone, from the worked case, the tables and the conveyor's last sizing:
# a change of R1 to R3 does not size the conveyor again
biquad: $(BIQUAD)
$(BIQUAD) build/size/trim.json build/size/biquad.json &: $(CASE) $(TABLES) design/fdccii.sym $(BIAS) himsi/biquad.py himsi/biquad_model.py himsi/trim.py himsi/passives.py himsi/schematic.py himsi/bias.py | $(VENV)/installed
	$(PYTHON) -m himsi.cli biquad $(CASE)

# the bias generator: its sizes, predictions, schematic and netlist, from the worked case and
# the tables alone
bias: $(BIAS)
$(BIAS) $(BIAS_SIZES) build/size/bias.json &: $(CASE) $(TABLES) himsi/bias.py himsi/conveyor.py himsi/schematic.py himsi/passives.py | $(VENV)/installed
	$(PYTHON) -m himsi.cli bias $(CASE)

# the conveyor's schematic and netlist from its last sizing, with the worked case's copy ratios
# applied again ([conveyor.copies]), without the search
copies: | $(VENV)/installed
	$(PYTHON) -m himsi.cli copies $(CASE)

benches: $(BENCHES)
$(BENCHES) &: benches/conveyor.sch benches/conveyor_thd.sch benches/ac.sch benches/supply.sch benches/psrr.sch benches/noise.sch benches/thd.sch benches/bias.sch benches/startup.sch benches/stability.sch benches/checked_analysis.spice benches/checked.py design/fdccii.sym design/biquad.sym design/bias.sym benches/trim_search.spice benches/trim_insert.py build/size/trim.json $(NETLIST) $(BIQUAD) $(BIAS)
	sh benches/netlist.sh build/benches

layout: $(GDS) $(BIAS_GDS)
$(GDS): $(SIZES) $(wildcard layout/*.tcl)
	$(MAKE) --no-print-directory layout-only

layout-only:
	mkdir -p build/layout
	HIMSI_DEVICES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fdccii.tcl < /dev/null

$(BIAS_GDS): $(BIAS_SIZES) layout/bias.tcl layout/lib.tcl
	mkdir -p build/layout
	HIMSI_DEVICES=$(BIAS_SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl < /dev/null

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py --gds $(GDS) --top fdccii --fingers build/layout/fdccii.fingers --devices build/size/fdccii.json

test: | $(VENV)/installed
	$(PYTHON) -m pytest -q -rxX

signoff:
	signoff run signoff/himsi.toml

clean:
	rm -rf build

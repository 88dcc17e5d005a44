PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

PYTHON ?= python3
CORNER ?= tt
CELLS := kaglo_core kaglo_tank kaglo_bias kaglo_buffer kaglo_dummy
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist layout merged typical trim corners wake tuning phase-noise model core-layout pictures plots cal test check \
  signoff search-test reset-test cosim flow

DRAWN := kaglo_core kaglo_tank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice) $(DRAWN:%=build/computed/%.spice)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

netlist: $(NETLISTS)

layout: $(LAYOUTS)

merged: $(MERGED)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

# The whole macro simulates the drawn cells with their fingers merged, from sign-off's own extraction,
# and with the series resistances computed from the layout. The same resistances go into a copy of
# the schematic in build/computed, which benches simulate where the cell is a schematic.
build/merged/%.spice build/computed/%.spice: build/layout/%.gds build/xschem/%.spice kaglo/extraction.py kaglo/resistance.py
	@mkdir -p build/merged build/computed
	signoff extract -D merged= signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) -m kaglo.extraction build/extracted/$*.spice build/merged/$*.spice --layout build/layout/$*.gds \
	  --schematic build/xschem/$*.spice --computed build/computed/$*.spice

# Each run gets its own HOME folder for xschem, because a missing ~/.xschem makes it exit 1.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

xschem/kaglo_tank.sch: xschem/make_tank.py
	$(PYTHON) xschem/make_tank.py

# BENCHES BY HAND
# They simulate the drawn cells extracted, as the sign-off run does.
typical: netlist merged
	CORNER=tt $(PYTHON) -m kaglo.bench typical --grounded

trim: netlist merged
	CORNER=$(CORNER) $(PYTHON) -m kaglo.bench trim --codes trim/codes.csv

corners: netlist merged
	$(PYTHON) -m kaglo.bench corners --codes trim/codes.csv

wake: netlist merged
	CORNER=$(CORNER) $(PYTHON) -m kaglo.bench wake

tuning: netlist merged
	CORNER=$(CORNER) $(PYTHON) -m kaglo.bench tuning

phase-noise: netlist merged
	CORNER=$(CORNER) $(PYTHON) -m kaglo.bench phase_noise

# MODEL
# The tables come from the transistors at CORNER and are written beside the model, which is compiled into build/model.
model: netlist merged
	CORNER=$(CORNER) $(PYTHON) -m kaglo.model parameters --folder model --build build/model

# DRAWN CORE AND TANK
# Each drawn cell is signed off alone, then the whole macro runs again with both cells extracted.
core-layout: netlist layout merged
	signoff run signoff/kaglo_core.toml
	signoff run signoff/kaglo_tank.toml
	signoff run signoff/kaglo.toml --only spec

pictures: layout
	$(PYTHON) layout/picture.py build/layout/kaglo_core.gds doc/kaglo_core.png
	$(PYTHON) layout/picture.py build/layout/kaglo_tank.gds doc/kaglo_tank.png

# DATASHEET PLOTS
# Drawn from the last sign-off run of signoff/kaglo.toml; nothing is simulated.
RUN ?= build/signoff/kaglo

plots:
	$(PYTHON) -m kaglo.plots $(RUN) doc $(if $(RUN_NAME),--name "$(RUN_NAME)")

# BAND-SELECT LOGIC
# Each target compiles afresh, so a patched copy of the RTL is never run from an old build.
RTL := rtl/band_select.sv
IVERILOG := iverilog -g2012 -Wall

search-test:
	@mkdir -p build/tb
	$(IVERILOG) -o build/tb/band_select_tb.vvp -s band_select_tb $(RTL) tb/band_select_tb.sv
	vvp -n build/tb/band_select_tb.vvp

reset-test:
	@mkdir -p build/tb
	$(IVERILOG) -o build/tb/band_select_reset_tb.vvp -s band_select_reset_tb $(RTL) tb/band_select_reset_tb.sv
	vvp -n build/tb/band_select_reset_tb.vvp

cosim:
	@mkdir -p build/cosim
	$(IVERILOG) -o build/cosim/band_select_cosim.vvp -s band_select_cosim $(RTL) tb/band_select_cosim.sv
	ngspice -b tests/cases/band_select_cosim.sp

# NUM_CORES sets the flow's threads (2 by default).
flow:
	$(PYTHON) flow/band_select.py

# The search of every channel co-simulated with the model on the committed tables at CORNER.
cal:
	CORNER=$(CORNER) $(PYTHON) -m kaglo.cal list

# TESTS
test:
	$(PYTHON) -m pytest -q

# The three configurations run side by side, each into its own log, which is printed when all are done.
SIGNOFF_RUNS := kaglo_core kaglo_tank kaglo

signoff: netlist layout merged
	@mkdir -p build/logs; status=0; \
	for name in $(SIGNOFF_RUNS); do signoff run signoff/$$name.toml > build/logs/$$name.log 2>&1 & echo $$! > build/logs/$$name.pid; done; \
	for name in $(SIGNOFF_RUNS); do wait $$(cat build/logs/$$name.pid) || status=1; done; \
	for name in $(SIGNOFF_RUNS); do cat build/logs/$$name.log; echo; done; \
	exit $$status

check: netlist test signoff

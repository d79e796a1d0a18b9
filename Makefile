SIGNOFF ?= signoff
CONFIG := signoff/puflinear.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
BENCHES := channel dc thd ac idle startup noise stb_fvf stb_tia stb_q model \
	range_change chop offset_chop ctrl_tb ctrl_model ctrl_flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout model rtl flow png main tcltest test crossings datasheet thd-record if-mismatch

all: main

setup:
	@sh scripts/setup.sh

# LAYOUT
# The drawn transconductor core, from its Magic script.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# Always redrawn (two seconds), so a changed script or a patched copy never
# keeps an older GDS.
layout: setup
	@mkdir -p build/layout
	@rm -f build/layout/gm_core.gds
	$(MAGIC) layout/gm_core.tcl < /dev/null > build/layout/gm_core.log 2>&1 || { cat build/layout/gm_core.log; exit 1; }
	@grep '^layout:' build/layout/gm_core.log
	@test -s build/layout/gm_core.gds

# MODEL
# The Verilog-A model, compiled for ngspice. Every simulation of the models
# configuration loads it.
build/va/puflinear.osdi: va/puflinear.va
	@mkdir -p build/va
	openvaf $< -o $@

model: setup build/va/puflinear.osdi

# LOGIC
# ctrl compiled for d_cosim, which the benches with the logic acting load.
# Always rebuilt, so a changed or patched RTL never runs an older image.
rtl: setup
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/ctrl_cosim.vvp benches/ctrl_cosim.sv rtl/ctrl.sv

# The stock OpenROAD flow on ctrl, with its timing at the slow and fast
# Liberty corners. Its layout stays under build/flow.
flow: setup
	sh scripts/flow.sh

png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/gm_core.gds doc/gm_core_layout.png

# MAIN JOB
# The whole channel at one corner, every bench in turn, on the extracted core,
# then the core's own bench.
main: setup layout model rtl
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	$(SIGNOFF) sim signoff/gm_core.toml gm_gm --corner $(CORNER)

# TESTS
tcltest: setup
	tclsh tests/run.tcl

test: tcltest layout model rtl
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# CROSSING RUNS
# Each block bench at the crossings of the specification's ranges. The
# record is committed.
crossings: setup
	tclsh scripts/crossings.tcl > doc/crossings.txt
	@cat doc/crossings.txt

# DATASHEET
# The plots from the model and ac benches at tt, ss and ff, and from the
# distortion record. gnuplot is needed here only.
datasheet: setup layout model png
	@command -v gnuplot >/dev/null 2>&1 || { DEBIAN_FRONTEND=noninteractive apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	$(SIGNOFF) sim $(CONFIG) model
	$(SIGNOFF) sim $(CONFIG) ac
	tclsh scripts/datasheet_plots.tcl

# Distortion against amplitude at tt, transistors and model. The record is
# committed.
thd-record: setup layout model
	tclsh scripts/thd_amplitude.tcl > doc/thd_amplitude.txt
	@cat doc/thd_amplitude.txt

# Offset from the If sources and IB2 sinks alone, 40 samples at ss on the
# schematic. The record is committed.
if-mismatch: setup model
	tclsh scripts/if_mismatch.tcl > doc/if_mismatch.txt
	@cat doc/if_mismatch.txt

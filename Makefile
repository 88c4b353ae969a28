# Skew-trim macro build

SHELL := /bin/bash
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
CELLS := input_buffer delay_cell mux2 mux_bias fine_delay out_stage arbiter replica_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK

.PHONY: all netlists cells trim test test-rtl test-python signoff check clean layout flow

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists trim

# Run the trim search at typical
# signoff writes the bench's output to its log, so the log is followed while it runs.
TRIM_LOG := build/signoff/skew_trim.sim.search/spec/search/tt/command.log

trim: netlists layout
	@signoff sim signoff/skew_trim.toml search --corner tt & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(TRIM_LOG) 2>/dev/null & \
	wait $$sim

# Own tests
test: test-rtl test-python

test-rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ctrl_smoke_tb -o build/rtl/ctrl_smoke.vvp rtl/skew_trim_ctrl.sv tests/rtl/ctrl_smoke_tb.sv \
		-l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/rtl/ctrl_smoke.vvp | tee build/rtl/ctrl_smoke.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/rtl/ctrl_smoke.log

test-python:
	python3 -m pytest -q tests

# Controller through the stock ORFS flow, figures as the flow bench prints them
flow:
	python3 benches/flow.py

# Sign-off on every configuration, then the open items
signoff: netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: netlists test signoff

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem comments out its top cell's .subckt and .ends lines, so they are restored.
# A HOME without .xschem makes some xschem runs exit with no netlist, so the folder is made first.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\*\*\.subckt $* ' build/xschem/$*.spice || { echo "netlist of $* has no subckt line"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# Draw the fine delay buffer
KLAYOUT_TECH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/gds/fine_delay.gds

build/gds/fine_delay.gds: layout/fine_delay.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/fine_delay.py $@

doc/fine_delay_layout.png: build/gds/fine_delay.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/plot.py $< $@

# Run every cell bench at typical
CELL_BENCHES := $(basename $(notdir $(wildcard benches/cells/*.sp)))

cells: netlists
	@for bench in $(CELL_BENCHES); do echo "cell bench $$bench"; scripts/dev_sim tt benches/cells/$$bench.sp build/cells/$$bench || exit 1; done

clean:
	rm -rf build

# Model parameter sets from the model bench's logs of the last signoff run
.PHONY: model-params
model-params:
	python3 scripts/model_params.py

# Iwaku build, tests and sign-off
PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

RTL = rtl/pfb_sequencer.sv
BUILD = build/rtl

.PHONY: all build test pytest signoff pending demo deps clean

all: build

# SEQUENCER
build: $(BUILD)/pfb_sequencer_cells.spice $(BUILD)/pfb_sequencer_cosim.vvp

$(BUILD)/pfb_sequencer_cells.v: $(RTL) flow/synth_sequencer.tcl
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth_sequencer.log -c flow/synth_sequencer.tcl

$(BUILD)/pfb_sequencer_cells.spice: $(BUILD)/pfb_sequencer_cells.v flow/netlist_to_spice.py
	$(PYTHON) flow/netlist_to_spice.py $< $@

$(BUILD)/pfb_sequencer_cosim.vvp: $(RTL) benches/pfb_sequencer_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/pfb_sequencer_cosim.sv $(RTL)

# TESTS AND SIGN-OFF
test: build
	status=0; $(PYTHON) -m pytest tests -q || status=$$?; \
	signoff run signoff/iwaku.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest tests -q

signoff: build
	signoff run signoff/iwaku.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB
# The whole circuit at one corner over nine frames, with the four outputs plotted
demo: build deps
	signoff sim signoff/iwaku.toml channels --corner $(CORNER)
	$(PYTHON) benches/plot_outputs.py build/signoff/iwaku.sim.channels/spec/channels/$(CORNER)/channels.dat build/outputs_$(CORNER).png

deps:
	$(PYTHON) -m pip install --quiet numpy matplotlib

clean:
	rm -rf build

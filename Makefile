# Iwaku build, tests and sign-off
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt
export TMPDIR ?= /tmp

RTL = rtl/pfb_sequencer.sv
BUILD = build/rtl
LAYOUTS = build/gds/pfb_bootstrap.gds build/gds/pfb_slice0.gds
CONFIGS = signoff/iwaku.toml signoff/iwaku_sampler.toml

.PHONY: release all build layout test pytest signoff crossed times pending demo deps clean

all: build layout

# SEQUENCER
build: $(BUILD)/pfb_sequencer_cells.spice $(BUILD)/pfb_sequencer_events.spice $(BUILD)/pfb_sequencer_cosim.vvp

$(BUILD)/pfb_sequencer_cells.v: $(RTL) flow/synth_sequencer.tcl
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth_sequencer.log -c flow/synth_sequencer.tcl

$(BUILD)/pfb_sequencer_cells.spice: $(BUILD)/pfb_sequencer_cells.v flow/netlist_to_spice.py
	$(PYTHON) flow/netlist_to_spice.py $< $@

# The same netlist as ngspice's event-driven gates, for the testmode deck
$(BUILD)/pfb_sequencer_events.spice: $(BUILD)/pfb_sequencer_cells.v flow/netlist_to_events.py flow/netlist_to_spice.py
	$(PYTHON) flow/netlist_to_events.py $< $@

$(BUILD)/pfb_sequencer_cosim.vvp: $(RTL) benches/pfb_sequencer_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/pfb_sequencer_cosim.sv $(RTL)

# LAYOUT
layout: $(LAYOUTS) build/extracted/pfb_bootstrap.merged.spice

build/gds/pfb_bootstrap.gds: layout/draw.py layout/devices.py layout/checks.py layout/bootstrap.py
	$(PYTHON_EXE) layout/draw.py pfb_bootstrap $@

build/gds/pfb_slice0.gds: layout/draw.py layout/devices.py layout/checks.py layout/slice0.py
	$(PYTHON_EXE) layout/draw.py pfb_slice0 $@

# The whole-circuit decks carry 26 bootstrap generators, so they take the extracted one with its fingers
# merged; the sampling configuration judges Magic's own extraction.
build/extracted/pfb_bootstrap.merged.spice: build/gds/pfb_bootstrap.gds cells/pfb_bootstrap.spice flow/merge_fingers.py
	signoff extract signoff/iwaku_sampler.toml pfb_bootstrap --out build/extract --to build/extracted
	$(PYTHON) flow/merge_fingers.py build/extracted/pfb_bootstrap.spice $@

# TESTS AND SIGN-OFF
# The sampling configuration runs beside the main one on four more slots. At the lowest priority its DRC
# and runs waited for cores until the main configuration was done, which left a tail of 14 minutes.
test: build layout
	status=0; $(PYTHON) -m pytest tests -q || status=$$?; \
	$(PYTHON) benches/cpu_monitor.py build/cpu_times.txt & monitor=$$!; \
	signoff run signoff/iwaku_sampler.toml -j 4 > build/iwaku_sampler.log 2>&1 & sampler=$$!; \
	signoff run signoff/iwaku.toml -j 8 || status=$$?; \
	wait $$sampler || status=$$?; cat build/iwaku_sampler.log; kill $$monitor; \
	$(PYTHON) benches/run_times.py build/cpu_times.txt build/signoff/iwaku build/signoff/iwaku_sampler || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest tests -q

signoff: build layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The release bars on each configuration, outside CI; nothing may be open
release: build layout
	status=0; for config in $(CONFIGS); do signoff run $$config --release || status=1; done; exit $$status

# Block benches at the crossed corners, outside CI; results go to doc/crossed_corners.md
crossed: build layout
	signoff run signoff/iwaku_crossed.toml

times:
	$(PYTHON) benches/run_times.py build/cpu_times.txt build/signoff/iwaku build/signoff/iwaku_sampler

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB
# The whole circuit at one corner over two frames with an fs/4 tone (the power bench), outputs plotted
demo: build layout deps
	signoff sim signoff/iwaku.toml power --corner $(CORNER)
	$(PYTHON) benches/plot_outputs.py build/signoff/iwaku.sim.power/spec/power/$(CORNER)/outputs.dat build/outputs_$(CORNER).png

deps:
	$(PYTHON) -m pip install --quiet numpy matplotlib

clean:
	rm -rf build

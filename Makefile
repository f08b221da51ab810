CONFIG := signoff/hutch_vreg.toml
TYPICAL := tt_1p20V_25C
PYTHON ?= python3
RTL := rtl/sar_trim.sv

RECORD := build/signoff/hutch_vreg.sim.startup/spec/startup/$(TYPICAL)/startup.dat

.PHONY: all startup plots logic synth dividers test check clean

all: startup

startup: logic
	signoff sim $(CONFIG) startup --corner $(TYPICAL) --samples 0

plots: startup
	$(PYTHON) scripts/plot_startup.py $(RECORD) doc/startup_tt.png --title "startup bench, $(TYPICAL), schematic"

logic: build/sar_trim.vvp

build/sar_trim.vvp: $(RTL)
	mkdir -p build
	printf '+timescale+1ns/1ps\n' > build/sar_trim.f
	iverilog -g2012 -Wall -f build/sar_trim.f -s sar_trim -o $@ $(RTL)

synth: $(RTL)
	mkdir -p build
	yosys -q -p "read_slang $(RTL); synth -top sar_trim; check -assert; stat" -l build/synth.log

dividers:
	mkdir -p build/generated
	$(PYTHON) scripts/make_dividers.py build/generated
	diff -u ip/feedback_divider.spice build/generated/feedback_divider.spice
	diff -u ip/cal_divider.spice build/generated/cal_divider.spice

test:
	$(PYTHON) -m pytest -q tests

check: logic synth dividers test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

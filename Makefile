CONFIG := signoff/hutch_vreg.toml
TYPICAL := tt_1p20V_25C
PYTHON ?= python3
RTL := rtl/sar_trim.sv

RECORD := build/signoff/hutch_vreg.sim.startup/spec/startup/$(TYPICAL)/startup.dat
BLOCKS := ota adaptive_bias pass_device feedback_divider cal_divider comparator supply_monitor
CORNERS := tt_1p20V_25C ss_1p08V_m20C ff_1p32V_85C
CURVES := load_step loop_gain psrr model
CROSSINGS := ss_1p32V_m20C ff_1p08V_85C ss_bcs_1p08V_m20C ff_wcs_1p32V_85C
RAMPS := 1u 10u 30u 100u
RAMP_CORNERS := tt_1p20V_25C,ss_1p08V_m20C,ff_1p32V_85C,ff_wcs_1p32V_85C
SAMPLE_CORNERS := tt_1p20V_25C,ss_1p08V_m20C,ff_1p32V_85C

.PHONY: all deps startup plots transients curves model model-records flow logic synth dividers layout layout-png extracted test check cost crossings margins comparator-budget ramps montecarlo clean

all: startup

# python packages that the scripts import; pip leaves installed ones alone
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest gdstk numpy matplotlib

startup: deps model logic extracted
	signoff sim $(CONFIG) startup --corner $(TYPICAL) --samples 0

plots: startup
	$(PYTHON) scripts/plot_startup.py $(RECORD) doc/startup_tt.png --title "startup bench, $(TYPICAL), extracted core"
	signoff sim $(CONFIG) reset_cycle --corner $(TYPICAL) --out build/plots/reset_cycle
	$(PYTHON) scripts/plot_startup.py build/plots/reset_cycle/spec/reset_cycle/$(TYPICAL)/reset_cycle.dat doc/reset_cycle_tt.png \
	  --title "reset_cycle bench, $(TYPICAL), extracted core"

# supply transients at the typical corner for the datasheet, run outside ci
transients: model logic extracted
	signoff sim -j 2 $(CONFIG) ramp_fast brownout --corner $(TYPICAL) --out build/transients/edges
	signoff sim -j 2 $(CONFIG) line_step --corner $(TYPICAL) --at iload=100u,5m --out build/transients/line_step
	$(PYTHON) scripts/plot_transients.py build/transients/edges build/transients/line_step --corner $(TYPICAL) \
	  --output doc/supply_transients_tt.png

# datasheet curves at the typical corner, run outside ci
curves: model extracted
	for bench in $(CURVES); do \
	  signoff sim -j 2 $(CONFIG) $$bench --corner $(TYPICAL) --out build/curves/$$bench || exit 1; \
	done
	signoff sim -j 2 benches/curves.toml trim_sweep --corner $(TYPICAL) --out build/curves/trim_sweep
	$(PYTHON) scripts/plot_datasheet.py build/curves doc --corner $(TYPICAL)

model: build/model/regulator.osdi

build/model/regulator.osdi: model/regulator.va
	mkdir -p build/model
	openvaf $< -o $@

# load-step records too long for ci, on the model set up at the typical corner
model-records: model logic extracted
	signoff sim $(CONFIG) model --corner $(TYPICAL) --out build/records/bench
	SPICE_USERINIT_DIR=$(CURDIR)/build/records/bench/spice $(PYTHON) scripts/model_records.py \
	  build/records/bench/spec/model/$(TYPICAL) build/records/$(TYPICAL) --corner $(TYPICAL) --rst doc/model_records.rst \
	  > build/records.log 2>&1; status=$$?; cat build/records.log; exit $$status
	$(PYTHON) scripts/logic_bench.py --card build/records/bench/spec/model/$(TYPICAL)/card.spice \
	  --header build/records/bench/spec/model/$(TYPICAL)/header.spice --work build/records/calibration --jobs 4 \
	  > build/calibration.log 2>&1; status=$$?; cat build/calibration.log; exit $$status

logic: build/sar_trim.vvp

build/sar_trim.vvp: $(RTL)
	mkdir -p build
	printf '+timescale+1ns/1ps\n' > build/sar_trim.f
	iverilog -g2012 -Wall -f build/sar_trim.f -s sar_trim -o $@ $(RTL)

# runs outside ci, where the flow bench runs the flow in its own folder
flow: $(RTL)
	flow/run_flow.sh build/flow
	$(PYTHON) scripts/flow_figures.py build/flow/logs/ihp-sg13g2/sar_trim/base build/flow/reports/ihp-sg13g2/sar_trim/base

synth: $(RTL)
	mkdir -p build
	yosys -q -p "read_slang $(RTL); synth -top sar_trim; check -assert; stat" -l build/synth.log

dividers:
	mkdir -p build/generated
	$(PYTHON) scripts/make_dividers.py build/generated
	diff -u ip/feedback_divider.spice build/generated/feedback_divider.spice
	diff -u ip/cal_divider.spice build/generated/cal_divider.spice

# one layout file a block, drawn side by side
layout:
	pids=""; for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

layout-png:
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds --png doc || exit 1; done

# each drawn finger would be its own transistor in simulation, so parallel fingers are merged
extracted: layout
	for block in $(BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block && \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks sign off side by side, then the regulator on every core
check: deps model logic synth dividers extracted test
	jobs=""; status=0; \
	for block in $(BLOCKS); do signoff run signoff/$$block.toml > build/signoff_$$block.log 2>&1 & jobs="$$jobs $$!"; done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for block in $(BLOCKS); do cat build/signoff_$$block.log; done; exit $$status
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# runs, seconds and timepoints of every bench of the last check, from its run folders
cost:
	$(PYTHON) scripts/ci_cost.py build/signoff

# runs outside ci, recorded in the datasheet
crossings: model logic extracted
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml startup load_step psrr bias_start reset_cycle --corner $$corner --samples 0 --out build/crossings/$$corner; \
	  signoff sim benches/crossings.toml loop_gain --corner $$corner --at iload=100u,5m --out build/crossings/$$corner.loop_gain; \
	done 2>&1 | tee build/crossings.log

margins: model extracted
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loop_gain --corner $$corner --at iload=100u,300u,1m,2m,5m --out build/margins/$$corner; \
	done 2>&1 | tee build/margins.log

# the comparator's noise and preamp offset in the regulator, and its trip points on its own
comparator-budget: model extracted
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) comparator_noise --corner $$corner --out build/comparator/$$corner; \
	  signoff sim benches/comparator_trip.toml comparator_trip --corner $$corner --samples 10 --out build/comparator/trip_$$corner; \
	done 2>&1 | tee build/comparator.log
	signoff sim $(CONFIG) comparator_noise --corner $(TYPICAL) --samples 20 --out build/comparator/samples 2>&1 | tee -a build/comparator.log

# start-up at every supply ramp, and at 10 us into 5 mA, run outside ci
# a figure past its limit is marked in the table, and only a run that cannot be read fails the target
ramps: model logic extracted
	for run in $(RAMPS:%=%,100u) 10u,5m; do \
	  ramp=$${run%,*}; load=$${run#*,}; \
	  signoff sim -j 4 $(CONFIG) startup --corner $(RAMP_CORNERS) --samples 0 --at ramp=$$ramp --at iload=$$load \
	    --out build/ramps/ramp_$${ramp}_iload_$$load; \
	done 2>&1 | tee build/ramps.log
	$(PYTHON) scripts/ramp_table.py --corners $(RAMP_CORNERS) $(RAMPS:%=build/ramps/ramp_%_iload_100u) build/ramps/ramp_10u_iload_5m

# 30 samples a corner from seed base 1000, a draw apart from ci's, run outside ci
montecarlo: model logic extracted
	signoff sim -j 6 $(CONFIG) startup --corner $(SAMPLE_CORNERS) --samples 30 --seed 1000 --out build/montecarlo 2>&1 | tee build/montecarlo.log
	$(PYTHON) scripts/montecarlo_table.py build/montecarlo --corners $(SAMPLE_CORNERS) --samples 30

clean:
	rm -rf build

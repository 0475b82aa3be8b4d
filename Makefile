CONFIG := signoff/birch_column.toml
PYTHON ?= python3
IVERILOG ?= iverilog
OPENVAF ?= openvaf
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIM := signoff sim $(CONFIG)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_hot_lv_rc_high,ff_cold_rc_high,ss_hot_rc_low,ss_cold_rc_low
CORNERS := tt,ss_hot,ss_cold,ff_cold
# The comparator's fastest and slowest corners, and the overdrives of its fastest and slowest decisions.
STROBE_CORNERS := ff_cold,ss_cold
STROBE_INPUTS_MV := 1,800
CROSSING_BENCHES := open_loop common_mode stability bandwidth power_up dac_unit calibration
THD_CROSSING := ff_hot_lv_rc_high
JOBS ?= 4
DIRECTED_OFFSETS_NA := -325,-315,-165,-155,-5,5,155,165,315,325
RUNS ?= build/signoff/birch_column/spec

RECORDS := benches/records.toml
RECORD_SAMPLES := 10
# Sigma of the signed offset before calibration over the mismatch samples at tt, in nA. Left empty, the
# calibration record runs those samples first and takes the sigma from them.
OFFSET_SIGMA_NA ?=

.PHONY: all rtl osdi netlists gds layout-png main test pytest signoff blocks cal-directed power-up-cal-low crossings cf-sweep alpha-samples \
	flow strobe-comp offset-spread plots gm-window ppf-gain records records-linearity records-spectrum records-calibration clean

all: rtl osdi netlists gds

# LOGIC
build/sar_cal.vvp: rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/sar_reset.vvp: benches/sar_reset.sv rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

rtl: build/sar_cal.vvp build/sar_reset.vvp

# LOGIC FLOW
# Not part of all, because signoff runs the flow itself as the bench sar_flow.
flow:
	bash flow/sar_flow.sh

# The flow's input delay on comp comes from these runs through flow/comp_delay.sdc, which is committed.
# Only the model is built first, because make all refuses a stale comp_delay.sdc.
strobe-comp: osdi
	signoff sim $(CROSSINGS) strobe_comp --corner $(STROBE_CORNERS) --samples 0 -j 2 --at input_mv=$(STROBE_INPUTS_MV) \
		--out build/strobe_comp > build/strobe_comp.txt; status=$$?; cat build/strobe_comp.txt; [ $$status -eq 0 ]
	$(PYTHON) flow/comp_delay.py build/strobe_comp.txt --corners $(STROBE_CORNERS) --inputs $(STROBE_INPUTS_MV)

# MODEL
build/model/birch_column.osdi: model/birch_column.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

osdi: build/model/birch_column.osdi

# DRAWN OTA CORE
# The script runs in about a second, so the GDS is always redrawn.
gds:
	$(LAYOUT_PYTHON) layout/ota.py

layout-png: gds
	$(LAYOUT_PYTHON) layout/plot.py build/gds/ota.gds doc/ota_layout.png

# GENERATED FILES
netlists:
	$(PYTHON) benches/column_open.py --check
	$(PYTHON) flow/comp_delay.py --check

# MAIN JOB
# Closed-loop triangle at typical, its transimpedance, and a plot of the transfer.
main: all
	$(SIM) transfer --corner tt
	$(PYTHON) meas/plot_transfer.py build/signoff/birch_column.sim.transfer/spec/transfer/tt/transfer.txt build/transfer_tt.png

# TESTS
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

# Every open item is printed whole first, because a signoff run lists only the rows that fail.
signoff: all
	@echo "signoff/pending:"; cat signoff/pending; echo
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# RUNS OUTSIDE CI
cal-directed: all
	for corner in tt ss_hot ff_cold; do \
		$(SIM) calibration --corner $$corner --samples 0 -j 2 --at offset_na=0,$(DIRECTED_OFFSETS_NA) || exit 1; \
	done > build/cal_directed.txt; status=$$?; cat build/cal_directed.txt; exit $$status
	$(PYTHON) meas/cal_readback.py build/cal_directed.txt --corners tt,ss_hot,ff_cold --offsets=$(DIRECTED_OFFSETS_NA) \
		> build/cal_readback.txt; status=$$?; cat build/cal_readback.txt; exit $$status

blocks:
	mkdir -p build/spiceinit
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/spiceinit/.spiceinit
	rm -f build/blocks.txt
# Each deck writes to the log before it is shown, because a pipe into tee would hide a failing deck's status.
	cd benches/blocks && for deck in comparator dac; do \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b $$deck.sp > $(CURDIR)/build/blocks_$$deck.txt; status=$$?; \
	  cat $(CURDIR)/build/blocks_$$deck.txt | tee -a $(CURDIR)/build/blocks.txt; \
	  [ $$status -eq 0 ] || exit 1; \
	done

power-up-cal-low: all
	for corner in tt ss_hot ss_cold ff_cold; do \
		$(SIM) power_up --corner $$corner -j 2 && $(SIM) power_up_late --corner $$corner -j 2 || exit 1; \
	done > build/power_up_corners.txt; status=$$?; cat build/power_up_corners.txt; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, once with the drawn
# core and once more on the schematic for the loops. The THD mismatch samples run at the crossing
# with the least THD margin, as the row thd_mismatch runs them at ss_hot in CI.
crossings: all
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/$$bench || status=1; \
	done > build/crossings.txt; \
	signoff sim $(CROSSINGS) stability bandwidth common_mode --schematic --corner $(CORNERS),$(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--out build/crossings/schematic >> build/crossings.txt || status=1; \
	signoff sim $(CROSSINGS) thd --corner $(THD_CROSSING) --samples 5 -j $(JOBS) \
		--out build/crossings/thd_mismatch >> build/crossings.txt || status=1; \
	cat build/crossings.txt; exit $$status

# Cf at -15 % and +15 % (plate length 13.8 um and 18.8 um against 16.3 um), each in a copy of the tree.
cf-sweep: all
	status=0; for length in 13.8 18.8; do \
		copy=build/cf_sweep/l$$length; rm -rf $$copy; mkdir -p $$copy; \
		rsync -a --exclude build --exclude .git ./ $$copy/; \
		sed -i "s/cap_mim_m3_1 w=15 l=16.3 /cap_mim_m3_1 w=15 l=$$length /" $$copy/cells/feedback.spice; \
		grep -q "l=$$length " $$copy/cells/feedback.spice || exit 1; \
		echo "Cf plate length $$length um"; \
		(cd $$copy && $(MAKE) -s gds osdi >/dev/null && signoff sim $(CONFIG) stability bandwidth --corner $(CORNERS) -j $(JOBS)) || status=1; \
	done > build/cf_sweep.txt; cat build/cf_sweep.txt; exit $$status

# Offset before calibration and both common-mode levels over 100 mismatch samples of the operating point.
OFFSET_SAMPLES := 100
offset-spread: all
	signoff sim benches/offset_spread.toml offset_spread --corner $(CORNERS) --samples $(OFFSET_SAMPLES) -j $(JOBS) \
		--out build/offset_spread > build/offset_spread.txt; status=$$?; cat build/offset_spread.txt; exit $$status

# PPF ratio of each half of the load over 10 mismatch samples at every corner, on the schematic.
alpha-samples: all
	signoff sim $(CROSSINGS) alpha --schematic --corner $(CORNERS),$(CROSSING_CORNERS) --samples 10 -j $(JOBS) \
		--out build/alpha_samples | tee build/alpha_samples.txt

# DATASHEET PLOTS
# RUNS may list several spec folders, such as those of signoff sim runs, as long as each bench is in one.
plots:
	$(PYTHON) meas/plot_datasheet.py $(RUNS) --out doc/plots

# gm_eff on the fitted model from 0.1 to 4 times its fitted value, for the window of the bounded GBW.
gm-window: all
	signoff sim benches/model_runs.toml gm_window --corner $(CORNERS) -j $(JOBS) --out build/gm_window | tee build/gm_window.txt

# The OTA's DC gain with and without its cross-coupled loads, in one run of the same netlist.
ppf-gain: all
	signoff sim benches/model_runs.toml ppf_gain --corner $(CORNERS) -j $(JOBS) --out build/ppf_gain | tee build/ppf_gain.txt

# LONG RUNS ON THE MODEL
# Each record fits the model at tt in its own run, then runs one long deck on the model alone.
records: records-linearity records-spectrum records-calibration

records-linearity records-spectrum: records-%: all
	mkdir -p build/records
	start=$$(date +%s); \
	signoff sim $(RECORDS) $* --corner tt -j 1 --out build/records/$* > build/records_$*.txt; status=$$?; \
	echo "wall time $$(( $$(date +%s) - start )) s" >> build/records_$*.txt; \
	cat build/records_$*.txt; exit $$status

# Model calibrations, two at a time, at offsets drawn with the mismatch sigma of the transistors.
records-calibration: all
	mkdir -p build/records
	start=$$(date +%s); sigma="$(OFFSET_SIGMA_NA)"; \
	if [ -z "$$sigma" ]; then \
		$(SIM) calibration --corner tt --samples $(RECORD_SAMPLES) -j 2 --out build/records/mismatch \
			> build/records_mismatch.txt && \
		$(PYTHON) model/records.py sigma build/records/mismatch --samples $(RECORD_SAMPLES) >> build/records_mismatch.txt; \
		status=$$?; echo "wall time $$(( $$(date +%s) - start )) s" >> build/records_mismatch.txt; \
		cat build/records_mismatch.txt; [ $$status -eq 0 ] || exit 1; \
		sigma=$$(sed -n 's/^offset_sigma_na = //p' build/records_mismatch.txt); \
	fi; \
	[ -n "$$sigma" ] || { echo "no offset sigma"; exit 1; }; \
	start=$$(date +%s); \
	signoff sim $(RECORDS) calibration_offsets --corner tt --at offset_sigma_na=$$sigma -j 1 \
		--out build/records/calibration > build/records_calibration.txt; status=$$?; \
	cp build/records/calibration/spec/calibration_offsets/*/cases.csv build/records_calibration_cases.csv || status=1; \
	echo "wall time $$(( $$(date +%s) - start )) s" >> build/records_calibration.txt; \
	cat build/records_calibration.txt; exit $$status

clean:
	rm -rf build

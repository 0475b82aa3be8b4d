CONFIG := signoff/birch_column.toml
PYTHON ?= python3
IVERILOG ?= iverilog
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIM := signoff sim $(CONFIG)
DIRECTED_OFFSETS_NA := -325,-315,-165,-155,-5,5,155,165,315,325

.PHONY: all rtl netlists gds layout-png main test pytest signoff blocks cal-directed power-up-cal-low clean

all: rtl netlists gds

# LOGIC
build/sar_cal.vvp: rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/sar_reset.vvp: benches/sar_reset.sv rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

rtl: build/sar_cal.vvp build/sar_reset.vvp

# DRAWN OTA CORE
# The script runs in about a second, so the GDS is always redrawn.
gds:
	$(LAYOUT_PYTHON) layout/ota.py

layout-png: gds
	$(LAYOUT_PYTHON) layout/plot.py build/gds/ota.gds doc/ota_layout.png

# GENERATED BENCH NETLIST
netlists:
	$(PYTHON) benches/column_open.py --check

# MAIN JOB
# Closed-loop triangle at typical, its transimpedance, and a plot of the transfer.
main: all
	$(SIM) transfer --corner tt
	$(PYTHON) meas/plot_transfer.py build/signoff/birch_column.sim.transfer/spec/transfer/tt/transfer.txt build/transfer_tt.png

# TESTS
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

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
	cd benches/blocks && for deck in comparator dac; do SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b $$deck.sp || exit 1; done | tee $(CURDIR)/build/blocks.txt

power-up-cal-low: all
	for corner in tt ss_hot ss_cold ff_cold; do \
		$(SIM) power_up --corner $$corner -j 2 && $(SIM) power_up_late --corner $$corner -j 2 || exit 1; \
	done > build/power_up_corners.txt; status=$$?; cat build/power_up_corners.txt; exit $$status

clean:
	rm -rf build

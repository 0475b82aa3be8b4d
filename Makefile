CONFIG := signoff/birch_column.toml
PYTHON ?= python3
IVERILOG ?= iverilog
SIM := signoff sim $(CONFIG)
DIRECTED_OFFSETS_NA := -325,-315,-165,-155,-5,5,155,165,315,325

.PHONY: all rtl netlists main test pytest signoff blocks cal-directed power-up-cal-low clean

all: rtl netlists

# LOGIC
build/sar_cal.vvp: rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/sar_reset.vvp: benches/sar_reset.sv rtl/sar_cal.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $^

rtl: build/sar_cal.vvp build/sar_reset.vvp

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
	$(SIM) calibration --corner tt --samples 0 --at offset_na=$(DIRECTED_OFFSETS_NA) | tee build/cal_directed.txt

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
	for corner in tt ss_hot ss_cold ff_cold; do $(SIM) power_up --corner $$corner || exit 1; done | tee build/power_up_corners.txt

clean:
	rm -rf build

# peak-window: build the logic views, run the tests and the sign-off

PYTHON ?= python3
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
NGSPICE = SPICE_USERINIT_DIR=$(CURDIR)/sim PDK=ihp-sg13g2 ngspice -b
BLOCKS = $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all logic unit signoff test load-step blocks clean

all: logic

logic: build/pump_control.vvp build/pump_control_cells.sp

build/pump_control.vvp: rtl/pump_control.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/pump_control.v: rtl/pump_control.sv scripts/synth.tcl
	@mkdir -p build
	yosys -q -c scripts/synth.tcl -l build/synth.log

build/pump_control_cells.sp: build/pump_control.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

unit:
	$(PYTHON) -m pytest -q tests

# The converter runs are single-threaded and most capped runs end within a minute, so two workers
# more than there are cores keep the long runs going side by side.
signoff: logic
	signoff run signoff/peak_window.toml -j $$(( $$(nproc) + 2 ))
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# the typical load step and its figures
load-step: logic
	signoff sim sim/by_hand.toml load_step --corner tt --out build/signoff/load_step_tt

# every block bench at the typical corner, by hand, in build/blocks
blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  (cd build/blocks && $(NGSPICE) $(CURDIR)/benches/blocks/$$block.sp > $$block.log 2>&1) || exit 1; \
	  echo "== $$block"; grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' build/blocks/$$block.log | sed 's/^/   /'; \
	done

clean:
	rm -rf build spec

# peak-window: build the logic views, run the tests and the sign-off

PYTHON ?= python3
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
NGSPICE = SPICE_USERINIT_DIR=$(CURDIR)/sim PDK=ihp-sg13g2 ngspice -b
BLOCKS = $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all logic unit signoff test load-steps modes speed guess starts losses blocks clean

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

# one single-threaded ngspice run a core
signoff: logic
	signoff run signoff/peak_window.toml -j $$(nproc)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# the typical load steps and their figures at four clock phases, eight runs at once
PHASES ?= 0,2.5,5,7.5
load-steps: logic
	signoff sim sim/by_hand.toml load_rise load_fall --corner tt --at phase_ns=$(PHASES) -j $$(nproc) \
	  --out build/signoff/load_steps_tt

# the mode changes at tt, one single-threaded ngspice run a core, each in build/modes/<run>, where
# figures.txt keeps what the run printed, failures too
MODES = vsel_change enable_cycle clock_late clock_pause
MODE_RUNS = $(addprefix mode-,$(MODES))
.PHONY: $(MODE_RUNS)

modes: logic
	@$(MAKE) --no-print-directory -k -j $$(nproc) $(MODE_RUNS); status=$$?; \
	for run in $(MODES); do echo "== $$run (build/modes/$$run)"; sed 's/^/   /' build/modes/$$run/figures.txt; done; \
	exit $$status

# The pump logic's d_cosim path starts with $ROOT, as in make speed. A run that ngspice gives up
# on still writes waves.txt, so the figures are read either way and the run fails on either.
$(MODE_RUNS): mode-%: logic
	@mkdir -p build/modes/$*
	@ln -sfn $(CURDIR) 'build/modes/$*/$$root'
	@cd build/modes/$* && rm -f waves.txt figures.txt && \
	  { $(NGSPICE) $(CURDIR)/benches/$*.sp > ngspice.log 2>&1; simulated=$$?; \
	    [ $$simulated -eq 0 ] || echo "ngspice exited with status $$simulated, see ngspice.log" > figures.txt; \
	    $(PYTHON) $(CURDIR)/scripts/mode_changes.py $* >> figures.txt 2>&1; measured=$$?; \
	    [ $$simulated -eq 0 ] && [ $$measured -eq 0 ]; }

# CPU seconds per simulated ns of the converter at tt, from ngspice's own account of the transient
# The pump logic's d_cosim path starts with $ROOT, which signoff fills in. Run by hand, ngspice
# takes it as a folder named $root, so the run folder gets a link of that name to the project.
speed: logic
	@mkdir -p build/speed
	@ln -sfn $(CURDIR) 'build/speed/$$root'
	cd build/speed && $(NGSPICE) $(CURDIR)/benches/speed.sp > speed.log 2>&1
	@awk '/^Transient analysis time/ {cpu = $$NF} /^simulated_ns/ {ns = $$NF} \
	  END {if (!cpu || !ns) {print "speed: no CPU time in build/speed/speed.log" > "/dev/stderr"; exit 1} \
	  printf "cpu_s_per_ns = %.3f\n", cpu / ns}' build/speed/speed.log

# The regulating benches start from a saved operating point, because ngspice often fails to find
# one from scratch. This saves the one that the last make speed found (1.2 V) and that of
# benches/point_1v0.sp (1.0 V), each without the nodes that operating_point.sp sets itself, one line
# a node, so that a node that has gone away costs one short warning. Each run starts from the point
# saved before, so make guess follows a change of the netlist only if it is small. Both points also
# give benches/rail_state.sp: the nodes of the IP at the same rail in both, which the benches hold
# there through the operating point (scripts/rail_state.py).
HELD = vout|out_esr|xdut\.ng|xdut\.xdriver\.flag|xdut\.xcontroller\.(eao|ramp|xcompensator\.r2|xramp\.floor)
SAVE_POINT = awk '/Initial Transient Solution/ {on = 1; next} \
	on && NF == 2 && $$2 ~ /^-?[0-9]/ && $$1 !~ /\#|vmeas/ && $$1 !~ /^($(HELD))$$/ {print ".nodeset v(" $$1 ")=" $$2; n++} \
	on && NF == 0 && n > 0 {exit}'

guess: build/speed/speed.log build/point_1v0/point.log
	@for log in $^; do grep -q 'Initial Transient Solution' $$log || { echo "guess: no operating point in $$log" >&2; exit 1; }; done
	@{ echo "* operating point of the speed bench (steady_150 at tt, 1.2 V), saved by make guess"; \
	  $(SAVE_POINT) build/speed/speed.log; } > benches/guess.sp
	@{ echo "* operating point of steady_150 at tt and 1.0 V, saved by make guess"; \
	  $(SAVE_POINT) build/point_1v0/point.log; } > benches/guess_1v0.sp
	$(PYTHON) scripts/rail_state.py --vdd 3.3 --vddl 1.2 --skip '$(HELD)' $^ > build/rail_state.sp
	@mv build/rail_state.sp benches/rail_state.sp

build/point_1v0/point.log: logic
	@mkdir -p build/point_1v0
	@ln -sfn $(CURDIR) 'build/point_1v0/$$root'
	cd build/point_1v0 && $(NGSPICE) $(CURDIR)/benches/point_1v0.sp > point.log 2>&1

# Start values of the regulating benches at every corner of the limits: a steady run for each corner,
# setting and load, which starts from the values committed before, and a line over the load through
# their clock-edge states, written to benches/starts.sp. Run it after each change of the converter's
# netlist, and again while it says that a run has not settled.
STARTS_LOADS = 0.02,0.2
STARTS_NS = 300
STARTS_JOBS ?= $(shell nproc)

# A run that signoff voids leaves no record, and the fit then fails on the missing run.
starts: logic
	signoff sim sim/starts.toml starts_run --corner $$($(PYTHON) scripts/starts.py corners) --at vsel=0,1 \
	  --at iout=$(STARTS_LOADS) --at run_ns=$(STARTS_NS) -j $(STARTS_JOBS) --out build/starts; \
	$(PYTHON) scripts/starts.py fit build/starts/spec/starts_run

# the loss groups of the power stage that every converter deck saves; run it after each change of
# the power stage's netlists (a unit test fails while they are stale)
losses:
	$(PYTHON) scripts/power_groups.py

# every block bench at the typical corner, by hand, in build/blocks
blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  (cd build/blocks && $(NGSPICE) $(CURDIR)/benches/blocks/$$block.sp > $$block.log 2>&1) || exit 1; \
	  echo "== $$block"; grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' build/blocks/$$block.log | sed 's/^/   /'; \
	done

clean:
	rm -rf build spec

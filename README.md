# peak-window

peak-window is a synchronous buck converter IP for IHP SG13G2 that turns a 3.0 to 3.6 V input into a
1.2 V or 1.0 V core rail at 100 MHz. It is meant for a microcontroller core that sleeps most of the
time and wakes straight into full load. A voltage-mode loop with a Type III-B compensator sets the
output, and a window ADC of two continuous-time comparators fires a fixed current pump as soon as the
output leaves a window of one ladder unit (16.7 mV) around its setting, so the first tens of
nanoseconds of a load step are not left to the loop alone. While a pump is on, pump_feedforward
switches 400 kohm onto the amplifier's input, so that the integrator takes the step over while the
pump holds the output. The filter is two bondwires (10 nH) and an external 100 nF capacitor.

Every block is transistor-level SPICE on sg13_hv devices, the pump logic is SystemVerilog that runs
inside ngspice through d_cosim, and nothing is drawn yet. A clock monitor turns both switches and
both pumps off, holds the soft-start tracking and the compensator at reset, and disarms the pump
logic whenever no clock edge has come for about 50 ns, and until the bias is ready.

The power stage has an sg13_hv NMOS high side in an isolated p-well on a boot rail: dead_time_driver
(PWM latch, blanking, start flag and the low side released by the SW edge, 61 devices), boot_driver
(level shifter into the BOOT-SW domain, the high side's own release path, SW detector, fallback
timer, boot PMOS, boot-rail keeper and the 150 pF boot capacitor) and power_switches, where each
switch is the ten unit cells of its drawn array (high side 10 x 500 um, low side 10 x 600 um),
because the kit's model puts 35 ohm of gate resistance into every instance. The kit's body diodes
pass only a few milliamperes per instance, so SW is held at its rails only by the switches'
channels, and the switch stress is still above its row (design notes, "Body diodes that do not
clamp SW").

```
                 VBG ─► reference_ladder ─VSET─► soft_start ─VREF─► error_amplifier ─EAO─► pwm_comparator ─PWM─┐
                          │ VHI, VLO                  ▲ READY         ▲ FB                   ▲ RAMP            │
                          ▼                                        compensator ◄─ VOUT_S    ramp_generator      ▼
 VOUT_S ─► sense_divider ─SENSE─► window_comparator x2                 ▲ FB                   ▲ CLK_H     dead_time_driver ─NG─┐
                                     │ ABOVE_H, BELOW_H            pump_feedforward ◄─ SRC_EN_H, SNK_EN_H    │ HS_ON, LS_ON     │
                                     ▼ level_down          CLK_H ─► clock_monitor ─CLK_OK, READY      boot_driver ─HG─► power_switches ─► SW
 CLK·EN, EN, VSEL, POR_N ─► pump_control (SystemVerilog, VDDL) ─src_en, snk_en─► level_up ─► current_pump ─► PUMP

 Board: SW ─ 10 nH, 0.314 ohm ─ VOUT ─ 100 nF, 10 mohm.   PUMP ─ 1 nH ─ VOUT.   VOUT ─ sense line ─ VOUT_S.
```

## Pins

| Pin | Domain | Function |
|---|---|---|
| PVIN, PGND | 3.3 V power | Power switches, final driver stages, pump output devices, 5 nF on-chip decoupling |
| AVIN, AGND | 3.3 V analog | Everything that decides: bias, ladder, amplifiers, comparators, ramp, latch, shifters |
| VDDL | 1.2 V always-on | pump_control and the low side of the level shifters |
| SW | power | Switching node, to the bondwire inductor |
| PUMP | power | Current pump output, to VOUT through 1 nH |
| VOUT_S | analog | Output sense |
| VBG | analog | 1.2 V from a buffered bandgap |
| CLK, EN, VSEL | 1.2 V logic | 100 MHz clock, enable, output select (high for 1.2 V) |
| POR_N | 1.2 V logic | Power-on reset of the always-on domain, active low |

pump_control is held in reset while EN or POR_N is low, and leaves it through two flops of CLK, so
its enables are low and known however the chip comes up. The converter benches hold POR_N low for
the first 25 ns of each run, as the chip's power-on sequence does.

## Results

Every figure below is from the transistor-level schematic netlists (no layout exists yet). Unless a
row says otherwise, it comes from run S, the whole sign-off (`make signoff`) run by hand on commit
e0490e3. Where a row is given for two clock phases (0 / 5 ns) or two settings (1.0 / 1.2 V), both
figures are shown. "—" means that no run gave a figure, with the reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Peak deviation, 20 to 200 mA, phase 0 / 5 ns | at most 50 mV | 54.8 / 55.6 mV, unmet | 62.4 / 62.1 mV, unmet | 26.3 / 57.2 mV, unmet | 21.7 / 18.4 mV |
| Peak deviation, 200 to 20 mA, phase 0 / 5 ns | at most 50 mV | 32.1 / 34.3 mV | 44.3 / — mV | 28.7 / 25.3 mV | 31.3 / 43.8 mV |
| Recovery to 12 mV, rising step | at most 800 ns | 216 / 234 ns | 337 / 332 ns | 137 / 237 ns | 104 / 71 ns |
| Recovery to 12 mV, falling step | at most 800 ns | 286 / 290 ns | 321 / — ns | 196 / 241 ns | 269 / 270 ns |
| Source pump on-time, rising step | above zero | 105 / 120 ns | 0 / 0 ns, unmet | 41 / 105 ns | 20 / 21 ns |
| Sink pump on-time, falling step | above zero | 62 / 90 ns | 0 / — ns, unmet | 60 / 30 ns | 80 / 116 ns |
| Largest switch VDS, either step | at most 4.0 V (project) | 5.29 to 5.30 V, unmet | 5.10 to 5.41 V, unmet | 5.23 V, unmet | 5.34 to 5.42 V, unmet |
| Regulation at 150 mA, 1.0 / 1.2 V | ±1% at tt, ±2% over corners | +0.041 / +0.042% (1) | +0.82 / +0.57% | +0.008 / +0.007% | -0.099 / -0.087% |
| Drift across the steady window, 1.0 / 1.2 V | ±2 mV (project) | 0.22 / 0.22 mV (1) | 4.75 / 6.06 mV, unmet | 0.08 / 16.6 mV, unmet | 1.74 / 2.37 mV, unmet |
| Efficiency at 150 mA, 1.2 V | at least 65% (72% stretch) | 61.8%, unmet (1) | 64.8%, unmet (2) | 71.3% (2) | 56.3%, unmet (2) |
| Controller current from AVIN | at most 2 mA, at tt | 1.99 mA (1) | | | |
| Power-down current at 85 C, clock stopped / running | at most 2 uA | 0.635 / 0.635 uA | 0.435 / 0.435 uA | 0.435 / 0.435 uA | 1.649 / 1.650 uA |
| Bias start-up | at most 200 ns | within the row, 64.6 ns at the worst corner | | | |
| Reset test in Icarus | 0 unknown outputs | 0 | | | |
| Ripple, pump pulses at 200 mA, start-up, phase margin | | — (3) | | | |
| Model agreement, logic bench, slack, routing | | — (4) | | | |

1. From steady_150 at tt and 1.2 V run by hand on the final commit, which starts from the saved
   point of commit 60cbd13 (run T). In run S that run found no operating point from a point saved
   later (design notes, "Saved operating point that the sign-off could not start from").
2. Not settled: every regulating run starts from values fitted at tt, and these runs still drift
   by 2.4 to 16.6 mV, so their efficiency is not a usable figure.
3. steady_200 (with mismatch), startup, startup_prebias and loop_gain are not run in CI, because at
   about 0.6 s of CPU per simulated ns the whole set does not fit CI's time. They run by hand
   through `sim/by_hand.toml` and have not been run with the repaired stage.
4. Not built yet; see `signoff/pending`.

The rising step at tt shows what the pump leaves to the loop. The first droop of the cycle-averaged
output is 18 mV, 15 ns after the step, but the output then swings at about 12 MHz, the source pump
fires again at each trough, and the worst point is -55 mV at 126 ns. At ss_hot neither pump fires,
because the run starts at the tt start values and the pump logic is not yet armed when the step
comes. The figure script still counts only the excursion in the step's own direction.

At 150 mA and 1.2 V, steady_150 at tt breaks the input power down as follows (run T): 180.1 mW out
of 291.5 mW in, filter 23.3 mW, high side 18.2 mW and low side 12.6 mW in their channels, gate drive
28.6 mW, the rest of the drivers 15.6 mW, boot supply 2.1 mW, decoupling 2.2 mW, body diodes
3.4 mW, controller (AVIN and VDDL) 6.6 mW and the pump's output stage 0.2 mW, which add up to
292.8 mW (+0.46%). The drivers are counted by what they draw from their rail, because the charge lost
in the gate resistance of the devices they drive shows in no device current.

The power-down figures come from a real operating point of the disabled converter. Its boot rail is
tied to PVIN by a small PMOS gated by HG, and at the ss corners the bench gives every node 10 Gohm
to ground and the junctions 1e-10 S, without which the operating point fails. Both can only add to
the figure. At ff_cold 1.1 uA of the 1.65 uA is the pump logic's cells on VDDL.

The NMOS power stage, from its block benches in run S. The benches drive the stage open-loop at
150 mA. The power_switches bench ends each pulse at an inductor-current threshold that short
fitting runs set, so that the peak and valley are those of the converter (+532 / -232 mA at 3.3 V),
and it measures the loss of every switch cell and the energy that both drivers draw.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switches with drive at 150 mA (power_stage_loss) | at most 62 mW at tt and ss_hot | 69.8 mW, unmet | 68.1 mW, unmet | | |
| Drivers' own charge against the switch gate charge | at most 0.5 | 0.496 | 0.477 | | |
| High side off after its request, PWM held low (hs_release) | at most 0.5 ns (project) | 0.452 ns | 0.622 ns, unmet | 0.502 ns, unmet | 0.339 ns |
| High side at 1.5 V from rest after its request (fallback_delay) | 1.2 to 1.5 ns (project) | 1.46 ns | 2.14 ns, unmet | 1.68 ns, unmet | 1.02 ns, unmet |
| Body-diode time, rising / falling edge | at most 0.1 ns | 0 / 0.096 ns | 0.090 / 0.166 ns, unmet | 0.059 / 0.101 ns | 0 / 0.075 ns |
| Both gates on together at the rising edge | | 0.147 ns | 0.069 ns | 0.124 ns | 0.185 ns |
| Boot rail above SW as HG rises (boot_headroom) | at least 2.5 V | 2.92 V | 2.62 V | 2.66 V | 3.19 V |
| On-resistance, high / low side | | 301 / 220 mohm | 424 / 283 mohm | | |

The stage bench's loss at tt agrees with the same groups of steady_150's breakdown within 5.6% (on
commit b88119f, before the last driver changes). The rows on diode times run at tt and ss_hot; the
other corners are printed without a row.

The window ADC, from its block benches at tt (run D):

| Figure | Limit | Typical |
|---|---|---|
| Static trip from the setting, above / below | at least ±16 mV | +17.1 / -17.2 mV |
| Trip on a 1.8 mV/ns ramp, above / below | within ±20 mV | +22.2 / -21.5 mV, unmet |
| Comparator delay at 5 mV overdrive, trip / release | at most 2 ns | 2.70 / 2.78 ns, unmet |
| Trip inside a 3 ns excursion 5 mV past the trip point | at most 3 ns | 2.45 ns |
| Hysteresis, on the release side | 3 to 6 mV | 4.09 mV |
| Offset, systematic / sigma of 24 samples | ±0.5 mV / at most 1.4 mV | 0.09 / 1.30 mV (sigma from run F) |
| Comparator current, enabled / disabled | at most 150 uA / 10 nA | 141 uA / 0.27 nA |

The clock monitor, from its block bench (run D): CLK_OK falls 49.9 ns after the last clock edge at
tt (63.8, 57.8 and 37.8 ns at ss_hot, ss_cold and ff_cold, against 35 to 65 ns), and it draws
8.9 uA at tt.

The mode changes, from `make modes` at tt on the converter before the stage's repair (run M2), not rerun since:

| Run | Conditions | Result |
|---|---|---|
| vsel_change | 100 mA, 1.2 to 1.0 V at 0.3 us and back at 1.3 us | settles in 670 / 645 ns; the sink pump fires 6 times on the way down and not on the way up; 15.8 / -5.8 mV at the end of each 1 us |
| enable_cycle | 200 mA, EN low from 0.3 to 1.3 us | fails: stops with a time step too small at PVIN at 1609.8 ns, after the restart |
| clock_late | 20 mA, clock 2 us after EN | fails: no operating point; run before the start from rest got its held stage state, not rerun |
| clock_pause | 150 mA, clock low for 200 ns at 0.3 us | fails: stops with a time step too small at PVIN at 816.8 ns |

Runs:

- S: `make signoff` by hand in the working tree of commit e0490e3 on 2026-12-24, 02:47 to 03:24,
  8 runs at once; each converter run's figures as its post printed them.
- T: `signoff sim signoff/peak_window.toml steady_150 --corner tt --at vsel=1` on commit d305db8
  (the final netlists and saved point), 2026-12-24.
- D: `make signoff` by hand on commit a1dce35's netlists on 2026-12-23 (window ADC and clock monitor,
  whose blocks have not changed since).
- F: `signoff sim signoff/peak_window.toml window_comparator_bench window_adc_bench --corner tt`
  on commit 236c652 (unchanged blocks).
- M2: `make modes` at tt on commit a1dce35's converter, 2026-12-23.

## Getting started

On a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog, Yosys and `signoff` on the path), two commands do everything:

```
make load-steps     # builds the logic views, runs load_rise and load_fall at tt and prints their figures
bash .ci/run        # installs the Python packages, runs the tests and the whole sign-off
```

`.ci/run` calls the test command, `make test`, which runs the unit tests of the measurement scripts,
the netlists and the logic, and then `signoff run signoff/peak_window.toml`. Other targets:

| Target | What it does |
|---|---|
| `make load-steps` | load_rise and load_fall at tt, clock phases 0 and 5 ns (`PHASES=2.5,7.5` for the others), through `sim/by_hand.toml` |
| `make speed` | 200 ns of steady_150 at tt, and the CPU seconds per simulated ns from ngspice's own account |
| `make guess` | saves the operating point of the last `make speed` run into `benches/guess.sp` (1.2 V) and that of `benches/point_1v0.sp` into `benches/guess_1v0.sp` (1.0 V), which the regulating benches start from; run it after each change of the converter's netlist |
| `make modes` | the mode changes at tt (VSEL both ways, EN low and high under load, the clock late and paused), each in `build/modes/<run>` with its figures in `figures.txt`, failures too |
| `make losses` | writes `benches/losses_save.sp` and `benches/losses_let.sp`, the power stage's loss groups that every converter deck saves, from the netlists; a unit test fails while they are stale |
| `make blocks` | every block bench at tt, by hand, in `build/blocks` |

`sim/by_hand.toml` adds the converter benches that CI does not run yet (steady_200, startup,
startup_prebias, loop_gain) and the mode changes, for `signoff sim sim/by_hand.toml BENCH --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench at
the corners of the locked limits and holds each figure to the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of open items, with its reason. `signoff/peak_window.limits.toml` is an
exact copy of the locked limits, and `signoff/peak_window.toml` adds the blocks, the benches and the
project's own rows.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block, and the levels above (window_adc, controller, peak_window) |
| `rtl/` | pump_control in SystemVerilog |
| `benches/` | Converter testbenches, with the board and package in `board.sp`, the start at a steady cycle in `operating_point.sp` and the simulator settings in `solver.sp` |
| `benches/blocks/` | A short testbench per block |
| `scripts/` | Figures from the converter waveforms, synthesis, and the gate-level netlist in SPICE |
| `tests/` | Tests of the measurement scripts, the netlists' names and the logic; their inputs in `tests/cases/` |
| `doc/` | Design review and design notes |
| `signoff/` | Sign-off configuration, locked limits and the open items |
| `sim/` | ngspice start-up file and the by-hand configuration |

## Run time

A converter run costs its device count times its time points times its Newton iterations, and every
device is evaluated at every iteration. `make speed` runs 200 ns of steady_150 at tt and prints
ngspice's own CPU time per simulated ns: 0.577 s on 2026-12-24 with the repaired stage and gear at
reltol 2e-3, with other runs on the 8-core machine, against the 0.3 s that the run-cost budget asks
(`run_cost` in `signoff/pending`). Counted from the netlists, the IP has 469 kit devices below
peak_window (controller 290, dead_time_driver 61, boot_driver 58, power_switches 23) against the
plan's 350. The CPU time of each converter bench at tt in run S, with eight runs on the machine:

| Bench | Simulated | CPU at tt |
|---|---|---|
| load_rise, each phase | 1.25 us | 844 s |
| load_fall, each phase | 1.25 us | 848 s |
| steady_150, each setting | 0.35 us | 213 s |
| power_down, both runs | 2 x 0.3 us | about 9 minutes of wall time at tt |

The whole CI run's wall time is printed at its end by `.ci/run` (`CI wall time`). Run S, the same
sign-off without the unit tests, took 37 minutes of wall time on the 8-core machine.
The clean-clone CI run of commit 4559315 on 2026-12-24 (`bash .ci/run` with an empty HOME and
CI=true) took 2547 s (42 minutes) and ended SIGNOFF OPEN with 43 of 79 items passed; no converter
run timed out or stopped. Its steady_150 at tt and 1.2 V gave 61.78% and 1.99 mA, and load_rise at
tt 54.7 / 55.5 mV, within 0.1 mV of runs S and T.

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
(PWM latch, blanking, start flag and the SW-released low-side stage, 60 devices), boot_driver
(level shifter into the BOOT-SW domain, SW detector, boot PMOS and the 150 pF boot capacitor) and
power_switches. The first cut's PMOS stage is gone from the converter. A review of the NMOS stage
(design review, R31 to R40) left some findings open, chiefly a high-side turn-off longer than the
blanking, a fallback timer that does not fire and body-diode times above 0.1 ns.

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

Every figure below is from the transistor-level schematic netlists (no layout exists yet). The
converter rows come from run D, the whole sign-off (`make signoff`) run by hand on this commit's
netlists on 2026-12-23, before the last changes to the start of power_down (see the note under the
table). Where a row is given for two clock phases (0 / 5 ns) or two settings (1.0 / 1.2 V), both
figures are shown. "—" means that no run gave a figure, with the reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Peak deviation, 20 to 200 mA, phase 0 / 5 ns | at most 50 mV | 48.2 / 22.9 mV | 65.5 / 65.0 mV, unmet | 24.8 / 21.1 mV | 20.8 / 18.4 mV |
| Peak deviation, 200 to 20 mA, phase 0 / 5 ns | at most 50 mV | 16.8 / 32.2 mV | 43.1 / — mV | 17.6 / 40.0 mV | 63.2 / 62.5 mV, unmet |
| Recovery to 12 mV, rising step | at most 800 ns | 386 / 222 ns | 337 / 333 ns | 153 / 167 ns | 185 / 229 ns |
| Recovery to 12 mV, falling step | at most 800 ns | 187 / 445 ns | 303 / — ns | 142 / 286 ns | 230 / 225 ns |
| Window trip after the rising step | at least -20 mV | -17.5 / -12.1 mV | -12.9 / -17.6 mV | -19.5 / -14.7 mV | -18.0 / -11.8 mV |
| Window trip after the falling step | at most 20 mV | 12.0 / 17.8 mV | 15.9 / — mV | 13.2 / 18.7 mV | 19.8 / 14.4 mV |
| Source pump on-time, rising step | above zero | 109 / 62 ns | 0 / 0 ns, unmet | 68 / 66 ns | 44 / 27 ns |
| Sink pump on-time, falling step | above zero | 21 / 92 ns | 0 / — ns, unmet | 17 / 67 ns | 0 / 0 ns, unmet |
| Highest VDDL-side net above VDDL, rising step | at most 150 mV | 53 / 65 mV | 62 / 67 mV | 107 / 112 mV | 33 / 52 mV |
| Largest switch VDS, rising step | at most 4.0 V (project) | 4.69 / 4.37 V, unmet | 4.85 / 4.85 V, unmet | 4.41 / 4.44 V, unmet | 3.97 / 3.97 V |
| Largest switch VDS, falling step | at most 4.0 V (project) | 4.55 / 4.72 V, unmet | 4.88 / — V, unmet | 4.51 / 4.64 V, unmet | 3.98 / 3.98 V |
| Largest switch VDS, steady 150 mA, 1.2 V | at most 4.0 V (project) | 4.26 V, unmet | 4.73 V, unmet | 4.24 V, unmet | 3.95 V |
| Regulation at 150 mA, 1.0 / 1.2 V | ±1% at tt, ±2% over corners | +0.046 / +0.053% | +0.60 / +0.73% | -0.13 / -0.005% | -0.04 / -0.08% |
| Drift across the steady window, 1.0 / 1.2 V | ±2 mV (project) | 0.19 / 0.53 mV | 6.18 / 8.68 mV, unmet | 1.52 / 0.10 mV | 2.60 / 4.65 mV, unmet |
| Efficiency at 150 mA, 1.2 V | at least 65% (72% stretch) | 51.7%, unmet | 53.0%, unmet | 54.7%, unmet | 50.0%, unmet |
| Loss breakdown against the input power | ±2% (project) | -1.57% | -1.68% | -1.51% | -1.19% |
| Controller current from AVIN | at most 2 mA, at tt | 1.77 mA | | | |
| Power-down current at 85 C, clock stopped / running (run P) | at most 2 uA | 25.4 / 25.4 uA, unmet | —, no operating point | —, no operating point | 23.6 / 23.6 uA, unmet |
| Bias start-up | at most 200 ns | 56.8 ns | 64.6 ns | 57.5 ns | 47.1 ns |
| Reset test in Icarus | 0 unknown outputs | 0 | | | |
| Ripple, pump pulses at 200 mA, start-up, phase margin | | — (1) | | | |
| Model agreement, logic bench, slack, routing | | — (2) | | | |

The regulating benches start from values fitted at tt (benches/operating_point.sp). At ss_hot the
output starts about 30 mV above its setting and at ff_cold it starts off too, so the pump logic is
still disarmed when the step comes and neither pump fires there. This is why the ss_hot and
ff_cold load-step rows and the drift rows miss; start values for each corner are the next step.
In the falling step at ss_hot, clock phase 5 ns, ABOVE_H is already high when the step comes and
the figure script refuses the run.

The power-down rows (at most 2 uA at 85 C) found no operating point in run D, because the disabled
converter's boot rail has no DC path. power_down now holds the stage's logic and the boot rail 0.6 V
below PVIN for its operating point (benches/stage_off.sp). In run P that gives 25.4 uA at tt and
23.6 uA at ff_cold, most of it from PVIN, and still no operating point at ss_hot and ss_cold; the
first cut's stage gave 0.226 uA. The PVIN current is most likely the boot capacitor charging from
its set value during the measuring window, which has not been confirmed.

At 150 mA and 1.2 V, steady_150 at tt breaks the input power down as follows (run D): 180.1 mW out
of 348.5 mW in, filter 22.9 mW, high side 60.1 mW and low side 28.5 mW in their channels, gate
drive 28.7 mW, the rest of the drivers 10.7 mW, boot supply 2.1 mW, decoupling 2.1 mW, body diodes
1.9 mW, controller (AVIN and VDDL) 5.8 mW and the pump's output stage 0.2 mW, which add up to
343.1 mW (-1.57%). The drivers are counted by what they draw from their rail, because the charge lost
in the gate resistance of the devices they drive shows in no device current. The switches' channel
losses are mostly the high side's turn-off at 0.5 A (design notes, "Efficiency below 65% (attempt
2, NMOS stage)").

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

The NMOS power stage, from its block benches. The benches drive the stage open-loop at 150 mA and
about 40% duty. Figures at tt and ss_hot, and boot_headroom at every corner, are from run D; the
rest from run G.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switches with drive at 150 mA (power_stage_loss) | at most 62 mW at tt and ss_hot | 56.7 mW | 51.7 mW | 43.8 mW (G) | 62.5 mW (G) |
| Drivers' own charge against the switch gate charge (drive_overhead) | at most 0.5 | 0.493 | 0.465 | 0.422 (G) | 0.470 (G) |
| Body-diode time, rising / falling edge (dead_time_driver bench) | at most 0.1 ns | 0.229 / 0.252 ns, unmet | 0.299 / 0.479 ns, unmet | | |
| Boot rail above SW as HG rises (boot_headroom) | at least 2.5 V | 2.92 V | 2.70 V | 2.69 V | 3.09 V |
| On-resistance, high / low side | | 307 / 232 mohm | 426 / 303 mohm | 266 / 198 mohm | 216 / 170 mohm |

The block bench's 56.7 mW at tt is far below the 130 mW that the same stage takes in the converter
(run D), and the difference has not been traced yet.

The clock monitor, from its block bench (run D): CLK_OK falls 49.9 ns after the last clock edge at
tt (63.8, 57.8 and 37.8 ns at ss_hot, ss_cold and ff_cold, against 35 to 65 ns), and it draws
8.9 uA at tt.

The mode changes, from `make modes` at tt on this commit's converter, except as noted (run M2):

| Run | Conditions | Result |
|---|---|---|
| vsel_change | 100 mA, 1.2 to 1.0 V at 0.3 us and back at 1.3 us | settles in 670 / 645 ns; the sink pump fires 6 times on the way down and not on the way up; 15.8 / -5.8 mV at the end of each 1 us |
| enable_cycle | 200 mA, EN low from 0.3 to 1.3 us | fails: stops with a time step too small at PVIN at 1609.8 ns, after the restart |
| clock_late | 20 mA, clock 2 us after EN | fails: no operating point; run before the start from rest got its held stage state, not rerun |
| clock_pause | 150 mA, clock low for 200 ns at 0.3 us | fails: stops with a time step too small at PVIN at 816.8 ns |

Runs, all on 2026-12-23:

- D: `make signoff` by hand in the working tree of this commit (before the power_down change and the
  documents), 19:45 to 20:29, 8 runs at once; each converter run's figures as its post printed them.
- P: `signoff sim signoff/peak_window.toml power_down --corner tt,ss_hot,ss_cold,ff_cold` on this
  commit.
- F: `signoff sim signoff/peak_window.toml window_comparator_bench window_adc_bench --corner tt`
  on commit 236c652 (unchanged blocks).
- G: `signoff sim signoff/peak_window.toml power_switches_bench dead_time_driver_bench
  boot_driver_bench` at each corner, on the blocks of commit 4786b3b except the boot_driver's
  pull-down gate driver, then 6 um rather than 16 um.
- M2: `make modes` at tt on this commit's converter, run alongside run D at low priority, before
  the start from rest got its held stage state.

Notes:

1. steady_200 (with mismatch), startup, startup_prebias and loop_gain are not run in CI, because at
   about 0.66 s of CPU per simulated ns the whole set does not fit CI's time. They run by hand
   through `sim/by_hand.toml` and have not been run with the NMOS stage; their rows stand in
   `signoff/pending`.
2. Not built yet; see `signoff/pending`.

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
ngspice's own CPU time per simulated ns: 0.662 s on 2026-12-23 with the NMOS stage and gear at
reltol 2e-3, with three other runs on the 8-core machine, against the 0.3 s that the run-cost budget
asks (`run_cost` in `signoff/pending`). The converter has about 487 OSDI devices against the plan's
350. The CPU time of each converter bench at tt in run D, with eight runs on the machine:

| Bench | Simulated | CPU at tt |
|---|---|---|
| load_rise, each phase | 1.25 us | 1,181 s |
| load_fall, each phase | 1.25 us | 912 s |
| steady_150, each setting | 0.35 us | 235 s |

The whole CI run's wall time is printed at its end by `.ci/run` (`CI wall time`). Run D, the same
sign-off without the unit tests, took 44 minutes of wall time on the 8-core machine, with the mode
runs alongside at low priority and, for its last 15 minutes, three fitting runs at normal priority.
The clean-clone CI run of commit a1dce35 on 2026-12-23 (`bash .ci/run` with an empty HOME and
CI=true) took 2344 s (39 minutes) on the same machine with no other simulation running. It ended
SIGNOFF OPEN with 42 of 77 items passed and gave every figure of run D unchanged (its values.csv is
identical); load_rise at tt took 880 s of CPU there.

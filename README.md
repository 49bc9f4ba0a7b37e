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

The converter still places the first cut's PMOS high side (pmos_dead_time_driver and
pmos_power_switches). The NMOS stage of the plan, an sg13_hv NMOS high side in an isolated p-well on
a boot rail (dead_time_driver of 60 devices, boot_driver and power_switches), is built and runs in
its block benches. A review of it (design review, R31 to R40) left repairs to make before it goes
into the converter, chiefly a high-side turn-off longer than the blanking and a fallback timer that
does not fire.

```
                 VBG ─► reference_ladder ─VSET─► soft_start ─VREF─► error_amplifier ─EAO─► pwm_comparator ─PWM─┐
                          │ VHI, VLO                  ▲ READY         ▲ FB                   ▲ RAMP            │
                          ▼                                        compensator ◄─ VOUT_S    ramp_generator      ▼
 VOUT_S ─► sense_divider ─SENSE─► window_comparator x2                 ▲ FB                   ▲ CLK_H   pmos_dead_time_driver
                                     │ ABOVE_H, BELOW_H            pump_feedforward ◄─ SRC_EN_H, SNK_EN_H    │ PG, NG
                                     ▼ level_down          CLK_H ─► clock_monitor ─CLK_OK, READY    pmos_power_switches ─► SW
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

## Results at the typical corner

Figures are from the transistor-level schematic netlists (no layout exists yet), at tt, 3.3 V and
27 C, as printed by `signoff sim signoff/peak_window.toml BENCH --corner tt`, in the runs named in
the last column. A dash means no figure yet, with the reason in the notes below the table.

| Row | Limit | Typical figure | Run |
|---|---|---|---|
| Peak deviation, 20 to 200 mA, clock phase 0 / 5 ns | at most 50 mV (35 mV stretch) | 47.6 / 46.8 mV | A |
| Peak deviation, 200 to 20 mA, phase 0 / 5 ns | at most 50 mV (35 mV stretch) | 20.9 / 31.4 mV | A |
| Recovery to 12 mV, rising step, phase 0 / 5 ns | at most 800 ns | 465 / 470 ns | A |
| Recovery to 12 mV, falling step, phase 0 / 5 ns | at most 800 ns | 415 / 426 ns | A |
| Window trip after the rising step (trip_mv) | at least -20 mV | -17.3 mV (phase 0) | A |
| Window trip after the falling step | at most 20 mV | +11.4 mV (phase 0) | A |
| Pump on-time, rising / falling step, phase 0 | above zero | 134 / 75 ns | A |
| Highest VDDL-side net above VDDL, load steps | at most 150 mV | 57 to 70 mV | A |
| Largest switch VDS, load steps / steady | at most 4.0 V (project rows) | 4.50 / 4.47 / 4.40 V, unmet | A, B |
| Regulation at 150 mA, 1.2 V (regulation_typical, regulation) | ±1% (±2% over corners) | +0.036% (1.2004 V) | B |
| Regulation at 150 mA, 1.0 V | ±1% (±2% over corners) | +0.036% (1.0004 V) | B |
| Drift of the output across the steady window, 1.2 V | ±2 mV | 0.16 mV | B |
| Loss breakdown against the input power (loss_balance) | ±2% | -0.31% | B |
| Efficiency at 150 mA, 1.2 V | at least 65% (72% stretch) | 54.4%, unmet; 51.3% at 1.0 V | B |
| Controller current from AVIN | at most 2 mA | 2.0173 mA, unmet | B |
| Ripple at 200 mA, with mismatch | at most 25 mV | — (1); 11.6 mV at 150 mA | B |
| Pump pulses at a steady 200 mA | 0 | — (1) | |
| Start-up to 2%, 20 mA, both settings | at most 2 us | — (1) | |
| Phase margin | at least 45 deg | — (1); 60 deg predicted from the block benches | D |
| Power-down current, 85 C | at most 2 uA | 0.226 uA (0.226 uA with CLK running) | C |
| Bias start-up | at most 200 ns | 56.8 ns | C |
| Reset test in Icarus | 0 unknown outputs | 0 (EN low and EN high at time zero) | E |
| Model agreement, logic bench, slack, routing | 0 failures, slack at least 0, 0 violations | — (2) | |

The window ADC, from its block benches at tt (run F):

| Figure | Limit | Typical |
|---|---|---|
| Static trip from the setting, above / below | at least ±16 mV | +17.1 / -17.2 mV |
| Trip on a 1.8 mV/ns ramp, above / below | within ±20 mV | +22.2 / -21.5 mV, unmet |
| Comparator delay at 5 mV overdrive, trip / release | at most 2 ns | 2.70 / 2.78 ns, unmet |
| Trip inside a 3 ns excursion 5 mV past the trip point | at most 3 ns | 2.45 ns |
| Hysteresis, on the release side | 3 to 6 mV | 4.09 mV |
| Offset, systematic / sigma of 24 samples | ±0.5 mV / at most 1.4 mV | 0.09 / 1.30 mV |
| Comparator current, enabled / disabled | at most 150 uA / 10 nA | 141 uA / 0.27 nA |

The NMOS power stage, from its block benches (run G). The benches drive the stage open-loop at
150 mA and about 40% duty; the high side's fallback edge is the ff_cold case.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Switches with drive at 150 mA (power_stage_loss) | at most 62 mW at tt and ss_hot | 56.0 mW | 50.0 mW | 43.8 mW | 62.5 mW |
| Drivers' own charge against the switch gate charge (drive_overhead) | at most 0.5 | 0.444 | 0.413 | 0.422 | 0.470 |
| On-resistance, high / low side | | 307 / 232 mohm | 426 / 303 mohm | 266 / 198 mohm | 216 / 170 mohm |
| Body-diode time, rising / falling edge (diode_time_rise, diode_time_fall) | at most 0.1 ns | 0.196 / 0.210 ns, unmet | 0 / 0.385 ns, unmet | 0.246 / 0.280 ns | 0.011 / 0 ns |
| Boot rail above SW as HG rises (boot_headroom) | at least 2.5 V | 2.97 V | 2.75 V | 2.73 V | 3.15 V |
| Highest BOOT above PGND | | 7.53 V | 7.64 V | 7.30 V | 6.99 V |
| Driver's AVIN current | | 154 uA | 133 uA | 130 uA | 172 uA |

With the 16 um pull-down gate driver of this commit, power_stage_loss is 56.7 mW at tt and 51.7 mW at
ss_hot, drive_overhead 0.493 and 0.465, and boot_headroom 2.92 and 2.70 V (run G2); the CI run
repeats them at every corner (56.7 mW and 0.493 at tt, 51.7 mW and 0.465 at ss_hot, both met).

The clock monitor, from its block bench (run H): CLK_OK falls 49.9 ns after the last clock edge at
tt (63.8, 57.8 and 37.8 ns at ss_hot, ss_cold and ff_cold, against 35 to 65 ns), 54.6 ns with the
clock held high (68.7 ns at ss_hot), and it draws 8.9 uA at tt.

At 150 mA and 1.2 V, steady_150 breaks the input power down as follows (run B, tt, the first cut's
PMOS stage): 180.1 mW out, filter 23.1 mW, high side 35.3 mW and low side 18.9 mW in their channels,
gate drive 44.6 mW, the rest of the driver 17.3 mW, decoupling 2.8 mW, body diodes 1.4 mW,
controller (AVIN and VDDL) 6.7 mW and the pump's output stage 0.2 mW, which add up to 330.2 mW
against 331.3 mW in (-0.31%). The drivers are counted by what they draw from their rail, because
the charge lost in the gate resistance of the devices they drive shows in no device current.

The mode changes, from `make modes` at tt (run M):

| Run | Conditions | Result |
|---|---|---|
| vsel_change | 100 mA, 1.2 to 1.0 V at 0.3 us and back at 1.3 us | settles in 670 / 645 ns, 0 pump pulses; 16.1 / -6.4 mV at the end of each 1 us, where the output has not reached its new setting |
| enable_cycle | 200 mA, EN low from 0.3 to 1.3 us | the bench's sink pulls the output to -0.74 V while disabled; +132 mV overshoot on restart, settles in 742 ns, 0 pulses |
| clock_late | 20 mA, clock 2 us after EN | waits at -0.42 V with no pulse; settles in 1225 ns from the clock's start, 0 pulses |
| clock_pause | 150 mA, clock low for 200 ns at 0.3 us | fails: the output falls by 1277 mV, one pump pulse, and it ends 42 mV low at 1.3 us |

Runs, all on 2026-12-23. A and B are from the clean-clone CI run of this commit's converter
netlist (run CI below), C to F from commit 236c652's netlists, before the clock monitor was added,
and G, H and M from this commit's:

- A: load_rise and load_fall at clock phases 0 and 5 ns in the CI run (`make test`), from the
  figures that each run's post printed. The deepest point of the rising step is a second droop
  about 200 ns after the step (design notes, "Second droop after the rising step").
- B: steady_150 at both settings in the CI run; the loss breakdown is from its tt, 1.2 V run, and
  the 1.0 V figures from `signoff sim signoff/peak_window.toml steady_150 --corner tt --at vsel=0`.
- C: `signoff sim signoff/peak_window.toml power_down bias_startup --corner tt`.
- D: the compensator block bench, which multiplies the simulated amplifier and compensator by a
  written plant model with 3 ns of delay; it is a prediction, not the converter's loop gain.
- E: `signoff sim signoff/peak_window.toml logic_reset`.
- F: `signoff sim signoff/peak_window.toml window_comparator_bench window_adc_bench --corner tt`.
- G: `signoff sim signoff/peak_window.toml power_switches_bench dead_time_driver_bench
  boot_driver_bench` at each corner, on this commit's blocks except the boot_driver's pull-down gate
  driver, then 6 um rather than 16 um.
- G2: `signoff sim signoff/peak_window.toml power_switches_bench boot_driver_bench` at tt and ss_hot
  on this commit's blocks.
- H: `signoff sim signoff/peak_window.toml clock_monitor_bench` at each corner.
- M: `make mode-<run>` by hand at tt, on this commit's converter netlist.

At the other corners the CI run gives, for the load steps: 17.9 to 43.8 mV and 101 to 647 ns on the
rising step (ss_cold at phase 5 the deepest, 43.8 mV), and 7.1 to 44.7 mV and 326 to 463 ns on the
falling step. At ss_hot, phase 5 ns, the output sits above the window's upper trip before the falling
step, so the figure script refuses that run and its rows get no value. The 1.2 V steady runs are
within 0.29% at every corner (54.4% efficiency at tt, 58.4% at ss_hot, 58.8% at ss_cold and 48.6%
at ff_cold, with the loss breakdown within 1.7% of the input everywhere); at ss_hot the output still
drifts 13.2 mV across the window, because the run starts from the operating point saved at tt. At
1.0 V the operating point fails at ss_hot, ss_cold and ff_cold.

Notes:

1. steady_200 (with mismatch), startup, startup_prebias and loop_gain are not run in CI yet,
   because at about 0.8 s of CPU per simulated ns the whole set does not fit CI's time until the
   lean driver lands. They run by hand through `sim/by_hand.toml`; their rows stand in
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
| `make guess` | saves the operating point of the last `make speed` run into `benches/guess.sp`, which every regulating bench starts from (with `benches/monitor_guess.sp` for the clock monitor's nodes, which it predates); run it after each change of the converter's netlist |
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
ngspice's own CPU time per simulated ns: 0.80 s on 2026-12-23, with seven other runs on the 8-core
machine, against an aim of 0.5 s (`run_cost` in `signoff/pending`). The CPU time of each converter
bench at tt, from ngspice's "Transient analysis time" in the runs above:

| Bench | Simulated | CPU at tt |
|---|---|---|
| load_rise, each phase | 1.25 us | 880 s |
| load_fall, each phase | 1.25 us | 880 s |
| steady_150, each setting | 0.35 us | 245 s |
| steady_200 (by hand) | 0.35 us | 272 s |
| startup, each setting (by hand) | 1.8 us | 1,100 s |
| loop_gain (by hand) | 1 us | 763 s |

The by-hand figures are from runs of 2026-12-23 made before the pump feed-forward was added. Run
times vary by about a quarter from run to run on a loaded machine. The whole CI run's wall time is printed at its
end by `.ci/run` (`CI wall time`). The clean-clone run of commit 1d34c6d on 2026-12-23 (run CI)
took 3378 s (56 minutes) on the 8-core machine, above the 30-minute aim and the 45-minute limit,
and ended SIGNOFF OPEN with 44 of 77 items passed. The converter benches still carry the first cut's
driver; the NMOS stage's lean driver is what the run-cost budget counts on.

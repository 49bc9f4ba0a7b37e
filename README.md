# peak-window

peak-window is a synchronous buck converter IP for IHP SG13G2 that turns a 3.0 to 3.6 V input into a
1.2 V or 1.0 V core rail at 100 MHz. It is meant for a microcontroller core that sleeps most of the
time and wakes straight into full load. A voltage-mode loop with a Type III-B compensator sets the
output, and a window ADC of two continuous-time comparators fires a fixed current pump as soon as the
output leaves a ±25 mV window, so the first tens of nanoseconds of a load step are not left to the
loop alone. The filter is two bondwires (10 nH) and an external 100 nF capacitor.

This is the first cut: every block is transistor-level SPICE on sg13_hv devices, the pump logic is
SystemVerilog that runs inside ngspice through d_cosim, and nothing is drawn yet.

```
                 VBG ─► reference_ladder ─VSET─► soft_start ─VREF─► error_amplifier ─EAO─► pwm_comparator ─PWM─┐
                          │ VHI, VLO                                   ▲ FB                   ▲ RAMP            │
                          ▼                                        compensator ◄─ VOUT_S    ramp_generator      ▼
 VOUT_S ─► sense_divider ─SENSE─► window_comparator x2                                        ▲ CLK_H   dead_time_driver
                                     │ ABOVE, BELOW                  CLK·EN ─► level_up ───────┘          │ PG, NG
                                     ▼ level_down                                                power_switches ─► SW
     CLK·EN, EN, VSEL ─► pump_control (SystemVerilog, VDDL) ─SRC_EN, SNK_EN─► level_up ─► current_pump ─► PUMP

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

## Results at the typical corner

Figures are from the transistor-level schematic netlists (no layout exists yet), at tt, 3.3 V and
27 C, as printed by `signoff sim signoff/peak_window.toml BENCH --corner tt` in the runs named in the
last column. A dash means no figure yet, with the reason in the notes below the table.

| Row | Limit | Typical figure | Run |
|---|---|---|---|
| Regulation at 150 mA, 1.2 V (regulation_typical, regulation) | ±1% (±2% over corners) | +0.08% (1.201 V) | A |
| Regulation at 150 mA, 1.0 V | ±1% (±2% over corners) | +0.10% (1.001 V); efficiency there 51.4% | CI |
| Efficiency at 150 mA, 1.2 V | at least 65% (72% stretch) | 54.4%, unmet | A |
| Peak deviation, 20 to 200 mA and back | at most 50 mV (35 mV stretch) | — (1) | |
| Recovery to 12 mV | at most 800 ns | — (1) | |
| Ripple at 200 mA, with mismatch | at most 25 mV | — (1); 12.6 mV at 150 mA | A |
| Pump pulses at a steady 200 mA | 0 | — (1); 0 at 150 mA | A |
| Start-up to 2%, 20 mA, both settings | at most 2 us | — (1) | |
| Controller current from AVIN | at most 2 mA | 2.0007 mA, unmet | A |
| Power-down current, 85 C | at most 2 uA | 0.226 uA (0.225 uA with CLK running); 1.37 uA at ff | B, CI |
| Phase margin | at least 45 deg | — (1); 60 deg predicted from the block benches | C |
| Bias start-up | at most 200 ns | 56.8 ns | B |
| Model agreement | at most 10 mV | — (2) | |
| Logic bench, reset test, slack, routing | 0 failures, 0 unknown, slack at least 0, 0 violations | — (2) | |

Runs, all on 2026-12-22, from the schematic netlists at tt:

- A: `signoff sim signoff/peak_window.toml steady_150 --corner tt --at vsel=1`, with the 1 us steady
  deck that is committed (the controller current is the same run's AVIN average, which the quiescent
  bench repeats).
- B: `signoff sim signoff/peak_window.toml power_down bias_startup --corner tt`.
- C: the compensator block bench, which multiplies the simulated amplifier and compensator by a
  written plant model with 3 ns of delay; it is a prediction, not the converter's loop gain.
- CI: `bash .ci/run` on a clean clone of commit a405057, the same run that the run-time section
  quotes; its figures land in `build/signoff/peak_window/report.json` and `spec/table.md`. At
  ff_cold it gives +0.06% and +0.05% at 1.2 V and 1.0 V, with 49.3% efficiency at 1.2 V; at ss_hot
  and ss_cold the steady runs stop with a time step too small in the driver.

Notes:

1. A transistor-level converter run costs about 2.6 s of CPU per simulated ns, so the 3.4 us load
   step takes about 2.5 hours on one thread. CI caps the long benches (load_step, steady_200,
   startup, startup_prebias, loop_gain) so that the whole run fits in CI's time; those rows stand in
   `signoff/pending`. Their by-hand runs did not finish in this delivery: the first attempts ran out
   of memory because every node was saved, and the pre-biased start stopped at 444 ns with a time
   step too small in the driver.
2. Not built yet; see `signoff/pending`.

## Getting started

On a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog, Yosys and `signoff` on the path), two commands do everything:

```
make load-step      # builds the logic views, runs the typical load step and prints its figures
bash .ci/run        # installs the Python packages, runs the tests and the whole sign-off
```

`.ci/run` calls the test command, `make test`, which runs the unit tests of the measurement scripts
and the logic, and then `signoff run signoff/peak_window.toml`. `make load-step` uses
`sim/by_hand.toml`, the same configuration with the CI caps on the long converter benches lifted,
so expect it to take about 2.5 hours on one thread.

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
| `benches/` | Converter testbenches, with the board and package in `board.sp` |
| `benches/blocks/` | A short testbench per block |
| `scripts/` | Figures from the converter waveforms, synthesis, and the gate-level netlist in SPICE |
| `tests/` | Tests of the measurement scripts and the logic |
| `doc/` | Design review and design notes |
| `signoff/` | Sign-off configuration, locked limits and the open items |
| `sim/` | ngspice start-up file and the by-hand configuration |

## Run time

One converter run of the steady_150 bench (1 us simulated, about 500 transistors and the logic in
Icarus) took 44 minutes on one thread at tt on 2026-12-22, with seven other runs on the 8-core
machine, which is 2.6 s per simulated ns and above the 5-minute aim. The whole CI run's wall time is
printed at its end by `.ci/run` (`CI wall time`). The clean-clone run of commit a405057 on
2026-12-22 took 54 minutes of wall time on the 8-core machine, above the 40-minute aim, most of it
in the twelve steady_150 runs and the quiescent run; the capped benches time out within a minute
each. That run ended SIGNOFF FAIL only because the regulation row, which gives no figure at the slow
corners, was not yet among the open items; the next commit lists it.

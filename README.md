# peak-window

peak-window is a synchronous buck converter IP for IHP SG13G2 that turns a 3.0 to 3.6 V input into a
1.2 V or 1.0 V core rail at 100 MHz. It is meant for a microcontroller core that sleeps most of the
time and wakes straight into full load. A voltage-mode loop with a Type III-B compensator sets the
output, and a window ADC of two continuous-time comparators fires a fixed current pump as soon as the
output leaves a window of one ladder unit (16.7 mV) around its setting, so the first tens of
nanoseconds of a load step are not left to the loop alone. Each pump follows its comparator, and
after any pump activity the other pump is locked out for 8 cycles. While a pump is on,
pump_feedforward switches 267 kohm (source) or 400 kohm (sink) onto the amplifier's input, so that
the integrator takes the step over while the pump holds the output, and after the release the
branch current decays with the compensator's R2-C1 time constant, so the loop takes the step over
without a step in its own output. The filter is two bondwires (10 nH) and an external 100 nF capacitor.

Every block is transistor-level SPICE on sg13_hv devices, the pump logic is SystemVerilog that runs
inside ngspice through d_cosim, and nothing is drawn yet. A clock monitor turns both switches and
both pumps off, holds the soft-start tracking and the compensator at reset, and disarms the pump
logic whenever no clock edge has come for about 50 ns, and until the bias is ready.

The current pump mirrors 20 uA bias legs 7500 times, and its mirror gates sit on 94 pF and 135 pF
so that the drain switches do not kick them. Those legs alone would take microseconds after EN to
charge the gates, so a replica of both legs at 20 and 40 times their current drives the gates from
EN until a timer ends it 1.3 to 2.2 us later, and the pump is ready by the time the output has come
within 2% of its setting. The wake bench shows it: the converter starts from rest with AGND on a
1 nH bondwire, the load steps from 20 to 200 mA once the output has stayed within 2% of its setting
for 50 ns, and steps back 700 ns later.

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
row says otherwise, it comes from run U, the whole sign-off (`make signoff`) run by hand on the
working tree of commit dc99704. Where a row is given for two clock phases (0 / 5 ns) or two
settings (1.0 / 1.2 V), both figures are shown. "—" means that no run gave a figure, with the
reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Peak deviation, 20 to 200 mA, phase 0 / 5 ns, either sign | at most 50 mV (35 mV stretch at tt) | 24.8 / 29.6 mV | 26.6 / 22.3 mV | 24.9 / 22.1 mV | 24.0 / 29.2 mV |
| Peak deviation, 200 to 20 mA, phase 0 / 5 ns, either sign | at most 50 mV (35 mV stretch at tt) | 17.5 / 22.2 mV | 18.0 / 24.2 mV | 20.0 / 22.6 mV (1) | 26.5 / 20.9 mV |
| Second excursion over first droop, rising step | at most 0.5 (project) | 0.097 / 0.118 | 0.62 / 0.72, unmet | 0.23 / 0.34 | 0.36 / 0.34 |
| Second excursion over first droop, falling step | at most 0.5 (project) | 0.518 / 0.475, unmet | 0.63 / 0.57, unmet | 0.41 / 0.16 (1) | 0.42 / 0.44 |
| Recovery to 12 mV, rising step | at most 800 ns | 56 / 60 ns | 49 / 44 ns | 29 / 166 ns | 149 / 164 ns |
| Recovery to 12 mV, falling step | at most 800 ns | 70 / 67 ns | 112 / 78 ns | 62 / 38 ns (1) | 60 / 55 ns |
| Output at the falling step's trip | at most +20 mV (project) | 11.9 / 17.2 mV | 15.7 / 20.8 mV, unmet | 13.2 / 17.9 mV (1) | 20.1 / 14.7 mV, unmet |
| Source pump on-time, rising step | above zero | 10.2 / 11.2 ns | 20.3 / 18.6 ns | 11.0 / 10.3 ns | 8.9 / 9.8 ns |
| Sink pump on-time, falling step | above zero | 17.6 / 22.5 ns | 32.1 / 32.5 ns | 16.8 / 20.3 ns (1) | 18.0 / 17.1 ns |
| Largest switch VDS, steps and steady | at most 4.0 V (project) | 5.25 to 5.30 V, unmet | 5.05 to 5.10 V, unmet | 5.14 to 5.23 V, unmet | 5.40 to 5.42 V, unmet |
| Regulation at 150 mA, 1.0 / 1.2 V | ±1% at tt, ±2% over corners | +0.108 / +0.112% | +0.195 / +0.180% | +0.083 / +0.083% | +0.061 / +0.081% |
| Drift across the steady window, 1.0 / 1.2 V | ±2 mV (project) | 0.67 / 0.88 mV | 0.98 / 1.08 mV | 0.57 / 0.66 mV | 0.56 / 0.69 mV |
| Efficiency at 150 mA, 1.0 / 1.2 V | at least 65% at 1.2 V (72% stretch) | 58.9 / 62.0%, unmet | 60.1 / 63.0%, unmet | 63.8 / 66.8% | 53.7 / 57.2%, unmet |
| Controller current from AVIN | at most 2 mA, at tt | 1.99 mA | | | |
| Power-down current at 85 C, clock stopped / running | at most 2 uA | 0.638 / 0.638 uA (2) | 0.445 / 0.445 uA | 0.445 / 0.445 uA | 1.606 / 1.607 uA |
| Wake from rest, peak deviation, 20 to 200 mA / back (5) | at most 50 mV | 22.6 / 23.9 mV | 17.0 / 17.7 mV | 23.8 / 23.0 mV | 40.3 / 23.0 mV |
| Wake, recovery to 12 mV, rise / fall | at most 800 ns | 316 / 68 ns | 309 / 139 ns | 307 / 68 ns | 161 / 46 ns |
| Wake, ripple and pump pulses over the plateau's last 400 ns | at most 25 mV, none | 19.0 mV, none | 18.3 mV, none | 18.1 mV, none | 13.5 mV, none |
| Pump current 1 us after EN against the settled pump, source / sink (6) | at least 90% (project) | 98.5 / 98.2% | 98.1 / 98.3% | 98.0 / 97.5% | 97.7 / 95.5% |
| Bias start-up | at most 200 ns | within the row, 64.6 ns at the worst corner | | | |
| Reset test in Icarus | 0 unknown outputs | 0 | | | |
| Ripple, pump pulses at 200 mA, start-up, loop | | by hand at tt, below (3) | | | |
| Model agreement, logic bench, slack, routing | | — (4) | | | |

1. From run V, load_fall at ss_cold on the final start rule, since in run U that run found no
   operating point.
2. From run Z10, with the current pump's start-up replica, whose leg a PMOS cuts off in
   power-down. In run U power_down found no operating point at tt after the feed-forward's new
   topology; FB and the feed-forward's far nodes now have node sets in power_down.
3. steady_200 (with mismatch), startup, startup_prebias and loop_gain are not run in CI, because at
   about 0.6 s of CPU per simulated ns the whole set does not fit CI's time. They run by hand
   through `sim/by_hand.toml`.
4. Not built yet; see `signoff/pending`.
5. By hand, at tt in run Z8 and at the other corners in run Z6, without mismatch; not run in CI,
   like the other long converter runs.
6. From run Z10, the pump's bench from EN (`current_pump_wake_bench`), which also prints both
   currents 2 us after EN.

Each step is now one droop and a short recovery. On the rising step at tt (phase 0) the first droop
of the cycle-averaged output is 18.6 mV, 18 ns after the step, the source pump fires for 10 ns, and
the largest excursion after it is 1.8 mV. Each pump follows its comparator and locks the other out
for 8 cycles, and the feed-forward hands its current to the integrator with the compensator's R2-C1
time constant. At ss_hot the loop's recovery still swings back by about two thirds of the first
droop. Every regulating run starts at its own corner's steady cycle (`make starts`), so the pump
logic is armed at the step at every corner.

At 150 mA and 1.2 V, steady_150 at tt breaks the input power down as follows (run U): 180.2 mW out
of 290.6 mW in, filter 22.1 mW, high side 18.4 mW and low side 12.8 mW in their channels, gate drive
28.6 mW, the rest of the drivers 15.5 mW, boot supply 2.1 mW, decoupling 2.0 mW, body diodes
3.7 mW, controller (AVIN and VDDL) 6.6 mW and the pump's output stage 0.2 mW, which add up to
292.2 mW (+0.54%). The drivers are counted by what they draw from their rail, because the charge lost
in the gate resistance of the devices they drive shows in no device current.

In the wake run at tt (run Z8) the output had stayed within 2% for 50 ns, and the step came,
1013.5 ns after EN; at the other corners 873 ns (ff_cold) to 1393 ns (ss_cold) after EN (run Z6).
No pump fires over the plateau's last 400 ns at any corner.

The power-down figures come from a real operating point of the disabled converter. Its boot rail is
tied to PVIN by a small PMOS gated by HG, and at the ss corners the bench gives every node 10 Gohm
to ground and the junctions 1e-10 S, without which the operating point fails. Both can only add to
the figure. At ff_cold 1.03 uA of the 1.61 uA is the pump logic's cells on VDDL (run Z10).

The benches that CI does not run yet, by hand at tt (run X, and Y for ss_hot):

| Bench | Result |
|---|---|
| loop_gain, 150 mA, 1.2 V | crossover 9.58 MHz, phase margin 85.5 degrees (at least 6 MHz and 45 degrees) |
| steady_200, nominal and 8 mismatch samples | ripple 12.3 mV nominal, 11.9 to 16.7 mV in 7 samples (at most 25 mV); no pump pulse; drift 0.79 mV nominal; sample 4 found no operating point; pump settled at the start, fails after a step soon after EN |
| startup, 20 mA, 1.2 / 1.0 V | 1030.6 ns at 1.2 V (at most 2000 ns); at 1.0 V no operating point (1130 ns on commit fe6828b) |
| startup at ss_hot, 1.2 V (run Y) | 1132 ns, and the stage switches on its first request, about 307 ns after EN |
| load_rise, phase 2.5 / 7.5 ns | 22.4 / 27.4 mV, second excursion 0.105 / 0.101 of the first droop |
| load_fall, phase 2.5 / 7.5 ns | 24.9 / 18.9 mV, second excursion 0.361 / 0.557 of the first droop |

With phases 0 and 5 ns from run U, the peak deviation at tt is 17.5 to 29.6 mV at all four clock
phases, both ways.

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

- U: `make signoff` by hand in the working tree of commit dc99704 on 2026-12-24, 08:07 to 08:41,
  8 runs at once; each converter run's figures as its post printed them. It started VOUT at the
  mean of the slow corners' averages, which the final commit replaced by the setting.
- V: `signoff sim signoff/peak_window.toml load_fall --corner ss_cold --at phase_ns=0,5` with VOUT
  started at the setting, as committed, 2026-12-24.
- W: `signoff sim signoff/peak_window.toml power_down --corner tt,ss_hot,ss_cold,ff_cold` with the
  feed-forward's node sets, as committed, 2026-12-24.
- W2: `signoff sim signoff/peak_window.toml power_down --corner tt,ss_hot,ss_cold,ff_cold` with node
  sets on FB and the feed-forward's far nodes, as in the commit after the CI run, 2026-12-24.
- X: `signoff sim sim/by_hand.toml` with loop_gain, startup (`--at vsel=0,1`), steady_200
  (`--samples 8`) and load_rise and load_fall (`--at phase_ns=2.5,7.5`) at tt, in the working tree
  of commit dc99704, 2026-12-24.
- Y: `signoff sim sim/by_hand.toml startup --corner ss_hot --at vsel=1` on commit 67c0bde.
- S: `make signoff` by hand in the working tree of commit e0490e3 on 2026-12-24 (the power stage's
  block benches, whose netlists have not changed since).
- D: `make signoff` by hand on commit a1dce35's netlists on 2026-12-23 (window ADC and clock monitor,
  whose blocks have not changed since).
- F: `signoff sim signoff/peak_window.toml window_comparator_bench window_adc_bench --corner tt`
  on commit 236c652 (unchanged blocks).
- M2: `make modes` at tt on commit a1dce35's converter, 2026-12-23.
- Z1: `ngspice -b benches/wake.sp` at tt, by hand in a work tree of commit 695f1b5 with the wake
  deck and board of commit c72782a, 2026-12-24. The pump is the committed one.
- Z2: the same on commit c72782a's pump with its start-up replica, before the replica's leg got its
  power-down cut-off and 40 um switches, 2026-12-24.
- Z3: `benches/blocks/current_pump_wake.sp` by hand with ngspice at tt, ss_hot, ss_cold and ff_cold
  (a copy of the deck for each corner, with that corner's models, supply and temperature), on the
  committed pump and on commit c72782a's, 2026-12-24.
- Z4: `signoff sim signoff/peak_window.toml power_down current_pump_bench current_pump_wake_bench
  --corner tt` on commit c72782a's netlists, 2026-12-25.
- Z6: `signoff sim signoff/peak_window.toml wake --corner ss_hot,ss_cold,ff_cold` on commit
  c72782a's netlists, 2026-12-25.
- Z7: the clean-clone CI run of commit c72782a (`bash .ci/run` with an empty HOME and CI=true,
  00:47 to 01:54 on 2026-12-25), and its regulating runs' operating points retried with the
  variants named in the design notes.
- Z8: `signoff sim sim/by_hand.toml wake --corner tt` in the working tree of the commit that
  brought the replica back with the rail state, 2026-12-25 (the pump's netlist is commit
  c72782a's, as in runs Z6 and Z7).
- Z9: the operating points alone (each deck's transient cut to 0.5 ns, ngspice by hand) of the 24
  regulating decks of the clean-clone CI run of commit d9f15da: with the pump of that commit; with
  node sets or .ic at each deck's own point from that run's log; with the replica; and with the
  replica, the saved points and the rail state of the working tree, 2026-12-25.
- Z10: the clean-clone CI run of commit 5ff6b5b (`bash .ci/run` with an empty HOME and CI=true,
  05:02 to 05:50 on 2026-12-25).

## Getting started

On a fresh machine of this project's kind (Debian with the IHP SG13G2 kit under `PDK_ROOT`,
ngspice 45, Icarus Verilog, Yosys and `signoff` on the path), two commands do everything:

```
make load-steps     # builds the logic views, runs load_rise and load_fall at tt at four clock phases
bash .ci/run        # installs the Python packages, runs the tests and the whole sign-off
```

`.ci/run` calls the test command, `make test`, which runs the unit tests of the measurement scripts,
the netlists and the logic, and then `signoff run signoff/peak_window.toml`. Other targets:

| Target | What it does |
|---|---|
| `make load-steps` | load_rise and load_fall at tt at clock phases 0, 2.5, 5 and 7.5 ns, eight runs at once, in `build/signoff/load_steps_tt` |
| `make starts` | steady runs of 300 ns at every corner, both settings, 20 and 200 mA, and a fit over the load of the state at their last clock edges into `benches/starts.sp`, which every regulating bench starts from; about 10 minutes on 8 cores; run it after each change of the converter's netlist, and again while it reports a run that has not settled |
| `make speed` | 200 ns of steady_150 at tt, and the CPU seconds per simulated ns from ngspice's own account |
| `make guess` | saves the operating point of the last `make speed` run into `benches/guess.sp` (1.2 V) and that of `benches/point_1v0.sp` into `benches/guess_1v0.sp` (1.0 V), which the regulating benches start from, and the IP's nodes at the same rail in both into `benches/rail_state.sp`, which those benches hold there through their operating point; run it after each change of the converter's netlist |
| `make modes` | the mode changes at tt (VSEL both ways, EN low and high under load, the clock late and paused), each in `build/modes/<run>` with its figures in `figures.txt`, failures too |
| `make losses` | writes `benches/losses_save.sp` and `benches/losses_let.sp`, the power stage's loss groups that every converter deck saves, from the netlists; a unit test fails while they are stale |
| `make blocks` | every block bench at tt, by hand, in `build/blocks` |

`sim/by_hand.toml` adds the converter benches that CI does not run yet (steady_200, startup,
startup_prebias, wake, loop_gain) and the mode changes, for `signoff sim sim/by_hand.toml BENCH --corner tt`.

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
| `benches/` | Converter testbenches, with the board and package in `board.sp`, the start at a steady cycle in `operating_point.sp` with each corner's values in `starts.sp` (generated by `make starts`) and the saved points and rail state that `make guess` writes, and the simulator settings in `solver.sp` |
| `benches/blocks/` | A short testbench per block |
| `scripts/` | Figures from the converter waveforms, the start values and rail state of the regulating benches, the loss groups, synthesis, and the gate-level netlist in SPICE |
| `tests/` | Tests of the measurement scripts, the netlists' names and the logic; their inputs in `tests/cases/` |
| `doc/` | Design review and design notes |
| `signoff/` | Sign-off configuration, locked limits and the open items |
| `sim/` | ngspice start-up file and the by-hand configuration |

## Run time

A converter run costs its device count times its time points times its Newton iterations, and every
device is evaluated at every iteration. `make speed` runs 200 ns of steady_150 at tt and prints
ngspice's own CPU time per simulated ns: 0.611 s on 2026-12-25 with the current pump's start-up
replica and gear at reltol 2e-3, with one other run on the 8-core machine, against the 0.3 s that
the run-cost budget asks (`run_cost` in `signoff/pending`). Counted from the netlists, the IP has
486 kit devices below peak_window (controller 290, dead_time_driver 61, boot_driver 58,
current_pump 50, power_switches 23) against the plan's 350. The CPU time of each converter bench
at tt in run S, with eight runs on the machine:

| Bench | Simulated | CPU at tt |
|---|---|---|
| load_rise, each phase | 1.25 us | 844 s |
| load_fall, each phase | 1.25 us | 848 s |
| steady_150, each setting | 0.35 us | 213 s |
| power_down, both runs | 2 x 0.3 us | about 9 minutes of wall time at tt |
| wake (run Z1, beside other runs) | 2.52 us | 1983 s |

The whole CI run's wall time is printed at its end by `.ci/run` (`CI wall time`) when the
sign-off passes or is open. Run S, the same sign-off without the unit tests, took 37 minutes of wall
time on the 8-core machine, and run U 34 minutes. The clean-clone CI run of commit 5ff6b5b (run Z10)
ended SIGNOFF OPEN with 55 of 92 items passed, every failing item in `signoff/pending`, and a CI
wall time of 2831 s; all 24 regulating runs found their operating point without gmin stepping, and
no converter run timed out or stopped. With the wake bench in CI (run Z7, commit c72782a) the
sign-off alone took 3977 s, which is why the wake runs by hand.

Design review
=============

The plan was reviewed before any circuit was drawn up, by working concrete cases through it by hand
against the specification and its locked rows. A second reading of the plan added three more cases
(R12 to R14). The first cut was then read as netlists and waveforms and run at tt, and the revised
power stage of the plan was read once more, which gave R15 to R28. The pump feed-forward, added to
make the loop take a load step over from the pump, was read on its own, which gave R29 and R30. The
NMOS power stage (dead_time_driver, boot_driver and power_switches) was read against findings R19 to
R23 before it was placed in the converter, with its block benches run at tt, ss_hot and ff_cold and
in the cases of a stopped clock, a held PWM and a positive valley, which gave R31 to R40. The
converter with that stage was then read from a clean-clone CI run's netlists and waveforms, with
cut-out decks of single edges, which gave R41 to R45. The same run's load steps, read for what
follows the first droop, gave R46 to R48. Each row gives the failing case, how serious it is, what the design does about it and which test or run
covers it. "Here" means the test or run exists in this delivery; "to come" means it waits for a part
that is not built yet, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_hot (3.0 V, 85 C) the PMOS high side loses about 1.6 times more in conduction, and the
       loss at 150 mA reaches 99 to 102 mW against the 96.9 mW that 65% allows.
     - serious
     - The power stage is sized at the ss_hot loss optimum. A bootstrapped sg13_hv NMOS high side is
       the planned second power stage.
     - Efficiency row at every corner (here); attempts in the design notes.
   * - R2
     - Dead time sensed through a gate and a five-stage taper leaves the body diode conducting
       0.5 to 0.6 ns per edge, about 27 mW.
     - serious
     - The interlock acts on the final driver stages only, each released when SW reaches its rail.
     - Driver block bench, diode time per edge at tt and ss_hot (here); efficiency row.
   * - R3
     - The switch budget left out the taper's gate charge and used lengths below the kit's VGS rating.
     - moderate
     - On-resistance and gate charge come from a sized run with the real taper. The switches keep the
       shortest 3.3 V lengths because both edges are soft-switched.
     - Power-stage block bench at tt and ss_hot (here).
   * - R4
     - At ff_cold the package loop rings with the on-chip decoupling and lifts the gate stress to
       3.8 to 4.1 V.
     - serious
     - Three bondwires per power rail, about 5 nF of damped decoupling on the die. The 3.6 V input is
       above the 3.3 V VGS rating and no clamp is added, so the datasheet states the stress.
     - Largest abs(VGS), abs(VDS) and PVIN ripple printed by every converter bench (here).
   * - R5
     - Enable released the loop before the bias was ready, so the low side could discharge a
       pre-charged output or full duty could drive it high.
     - serious
     - BIAS_OK holds both switches off and the soft-start tracking SENSE. The low side stays off
       until the first high-side pulse.
     - Pre-biased start-up bench from 0.6 V at both settings (here, capped in CI); bias start-up row
       (here).
   * - R6
     - A ramp reset to ground asks the error amplifier for 0.12 to 0.37 V, below its range.
     - serious
     - The ramp starts from a floor of about 0.8 V; the amplifier and the PWM comparator work over
       0.7 to 1.7 V.
     - Regulation at 1.0 V and the ramp block bench (here); startup and load-step fall.
   * - R7
     - A stopped clock leaves the pump on without limit, at 0.5 to 0.7 W.
     - moderate
     - A 50 ns retriggerable clock monitor turns the switches and pumps off and disarms the logic.
     - Converter run with the clock stopped while enabled (to come, with the clock monitor).
   * - R8
     - A VSEL change moves the window about 4 ns after VSEL, before a registered disarm, and the hold
       then keeps a pump on up to the 32-cycle cap.
     - moderate
     - Both enables are blocked combinationally while VSEL differs from its synchronised copy.
     - Logic test with VSEL changes both ways at random clock phase (here); converter run with VSEL
       switching (to come).
   * - R9
     - Latch, blanking and shifters drawing from PVIN hide 0.15 to 0.2 mA from the quiescent bench.
     - moderate
     - Everything that decides runs from AVIN. PVIN feeds only the driver stages, switches, pump
       output devices and decoupling.
     - Quiescent row (here). The supply pins are in each block's port list; a check of them in
       the netlist is to come.
   * - R10
     - The rise budget ignored the ripple and reached 54 mV at ss_cold.
     - moderate
     - The budget counts the current that the loop already carries at the trip (crossover at least
       6 MHz), which gives 43 mV.
     - Peak deviation rows at every corner and crossover_mhz from loop_gain (here).
   * - R11
     - CI time rested on an optimistic run time.
     - moderate
     - Benches start near their operating point, the load step ends at 3.4 us and the steady benches
       at 1.5 us. Run times are measured.
     - Converter run time and CI wall time in the README (here).
   * - R12
     - With CLK absent after EN, soft-start and the error amplifier wind up, and the first clock edges
       start at full duty into an empty output.
     - serious
     - Soft-start tracking and the amplifier's reset are released by BIAS_OK and CLK_OK together, and
       taken again when CLK_OK falls. In this delivery they follow BIAS_OK alone.
     - Startup runs with CLK late and paused (to come, with the clock monitor).
   * - R13
     - Both load steps fall at the same clock phase, so a bad phase can go unseen.
     - moderate
     - The load-step bench takes a clock phase parameter.
     - Steps at 0, 2.5, 5 and 7.5 ns of phase (to come; the load step runs at phase 0).
   * - R14
     - With EN low and the clock running, the CLK shifter and the logic keep switching and draw tens
       of microamps.
     - moderate
     - CLK is gated by EN on the VDDL side, ahead of the shifter and pump_control.
     - Power-down bench with CLK stopped and with CLK running (here).
   * - R15
     - The converter costs 2.8 s of CPU per simulated ns (gear at reltol 1e-4), so the load step, start-ups, loop gain and steady_200 had no figure in CI.
     - serious
     - Trapezoidal rule at the default reltol, checked once against gear at 1e-4 on a whole load_rise (0.002 mV apart); KLU; merged resistor segments outside the window ADC; benches that start at a steady cycle; the load step split into load_rise and load_fall of 1.25 us. The lean driver of the NMOS power stage is the next cut.
     - make speed and the run-time table of the README (here, 0.66 s per ns with the NMOS stage and gear at reltol 2e-3, against 0.3); load_rise, load_fall and steady_150 to their end in CI at every corner (here); steady_200, start-ups and loop_gain to their end in CI (to come, by hand through sim/by_hand.toml until then).
   * - R16
     - Efficiency is 54.4% at tt and the PMOS high side cannot reach 65% at ss_hot.
     - serious
     - NMOS high side on a boot rail, lean driver, loss breakdown in steady_150.
     - efficiency row on steady_150 at every corner, with the loss breakdown and the loss_balance row (here).
   * - R17
     - ngspice stops at ss_hot and ss_cold in the SW-released pull-down of the high-side final stage.
     - serious
     - SW drives only small detectors whose output is one logic edge.
     - load_rise, load_fall and steady_150 to their end at every corner in CI, with the NMOS stage and its lean driver (here); steady_200, start-ups and loop_gain at every corner (to come).
   * - R18
     - The steady runs began 70 mV from steady state and reached their operating point only through the transient fallback.
     - moderate
     - Each regulating bench starts at a clock edge of a steady cycle, with the inductor current, output capacitor, amplifier output, integrating capacitor and ramp set, from a saved operating point.
     - drift_mv on steady_150 and steady_200, held within 2 mV by a project row (here for steady_150, still missed at ff_cold; steady_200 to come).
   * - R19
     - The boot PMOS gated by the high-side gate empties the boot capacitor on every soft rising edge.
     - serious
     - Boot PMOS gated from a BOOT-SW copy of the low side's on state.
     - boot_driver bench, printing the boot PMOS's charge each way and the boot rail's headroom, with the boot_headroom row at every corner (here).
   * - R20
     - The high side's release crosses the level shifter after SW has risen, so its body diode conducts 0.9 to 1.4 ns.
     - serious
     - The request crosses the shifter while the low side turns off; a BOOT-SW detector releases the final stage.
     - diode_time_rise row on the dead_time_driver bench at tt and ss_hot (here, missed; R32).
   * - R21
     - The ss_hot loss budget took a driver overhead of a fifth of the measured one and left out the decoupling and diode losses.
     - serious
     - Driver charge held to 50% of the switch gate charge; budget counts decoupling and diodes.
     - power_stage_loss and drive_overhead rows on the power-stage bench at tt and ss_hot (here); the steady_150 breakdown at every corner (here).
   * - R22
     - 0.3 s per ns over 19 us per corner does not fit CI's time.
     - moderate
     - 0.25 s per ns and a bench set of 12.7 us per corner.
     - make speed and the CI wall time in the README (here); the full bench set in CI (to come).
   * - R23
     - Hard fallback edges are routine in every start-up and would slew SW at 50 to 100 V/ns.
     - moderate
     - Hard edges go through a smaller fallback device.
     - sw_slew_max_v_per_ns of the boot_driver bench at ff_cold (here, printed, no row; R38); start-up from 0 V at ff_cold (to come).
   * - R24
     - The controller current sits at its limit (2.0007 mA).
     - moderate
     - 1.7 mA budget with 0.25 mA for latch, detectors, shifters and monitor.
     - quiescent_current row on steady_150 at tt, with the lean driver in the converter (here).
   * - R25
     - The window comparators' outputs and the logic inputs had names that differ only in case, so ngspice joined them and clamped the node at 1.57 V.
     - serious
     - AVIN-side outputs are ABOVE_H and BELOW_H; the VDDL side keeps above and below.
     - tests/test_netlist_names.py on every netlist (here); every converter bench prints the highest voltage of each VDDL-side net, and a row holds the overshoot above VDDL to 150 mV on both load steps (here).
   * - R26
     - The window tripped 35 ns after the step at about -42 mV and the pump never fired; with the names mended, the pump released before the loop carried the step and the output drooped again.
     - serious
     - Taps re-cut to +-16.7 mV, hysteresis on the release side, a faster comparator, and pump_feedforward, which switches 400 kohm from FB to AGND (or from VOUT_S to FB) while a pump is on, so that the loop's integrator takes the step over while the pump holds.
     - trip_ns, trip_mv and pump_on_ns on load_rise and load_fall with rows on the trip level and the pump's on-time (here); the comparator's delay at 5 mV overdrive (here, still missed); the pump_feedforward block bench (here); the peak deviation and recovery rows (here).
   * - R27
     - SW falls below -0.85 V on most falling edges and the high side sees 4.5 V from drain to source.
     - serious
     - Low-side release by SW in its own domain; diode conduction at most 0.1 ns per edge.
     - Largest switch VDS printed by every converter bench, with the switch_vds_rise, switch_vds_fall and switch_vds_steady rows at 4.0 V at every corner (here).
   * - R28
     - pump_control stayed unknown in every bench that starts enabled, and the enables read as low.
     - serious
     - A power-on reset pin from the always-on domain (POR_N) resets the block as EN does, and the reset gates the enables directly. Every converter bench releases POR_N at 25 ns. An unknown enable leaves the cosimulation at mid-rail and fails the figures.
     - logic_reset row, the reset test in Icarus with EN low and with EN high at time zero (here); the figure scripts' check of the enables (here).
   * - R29
     - The feed-forward current flows through R2 as well as C1, so EAO steps by about 21 mV when a branch switches on and gives that step back when the pump releases. In a block run of a 400 kohm branch, 47% of EAO's movement over a 30 ns pulse vanished at release, which is 61 mV of SW average at a modulator gain of 3.6, and the output can trip the window again.
     - moderate
     - Each branch's resistor now sits on FB and its switch pins the far node, so after the release the branch current decays with about R2 times C1 (51 to 52 ns) and C1 takes over R2's share without a step in EAO. The branches are 267 kohm (source) and 400 kohm (sink).
     - The recovery rows on load_rise and load_fall at both phases and every corner, and the
       feed-forward bench's decay rows (here).
   * - R30
     - After each VSEL change while armed, the source or sink pump was on for exactly one clock period: in the cycle in which the synchronised VSEL differs from its last value, the combinational block had lifted and the pumps were not yet disarmed.
     - minor
     - The block lasts through that cycle.
     - The directed logic test watches both enables continuously from each VSEL edge until the block is disarmed (here; it fails 40 of 40 changes on the former logic).
   * - R31
     - The high side turns off 1.69 ns (tt) to 2.42 ns (ss_hot) after HS_ON falls, longer than the
       1.5 ns of blanking. At ss_hot with PWM held low the duty reached 100%, the low side never
       turned on and the boot rail was never refilled. With the pull-down's gate driver widened from
       6 to 16 um it still takes 1.86 ns (93% duty, 0.44 ns of diode time, 5.2 V across the high side).
     - serious
     - To come with the NMOS stage in the converter: release within 0.5 ns at ss_hot (the mirror's
       input node recovers slowly once the shifter's leg turns off), and a blanking as long as the
       release, the low side's turn-on and 0.8 ns of refill.
     - dead_time_driver bench with PWM held low at ss_hot and ss_cold, with a row on duty and low-side
       time (to come).
   * - R32
     - Rising-edge diode conduction is 0.196 ns at tt and 0.32 ns at ss_hot, with SW 0.9 to 1.4 V above
       PVIN. The order of events is right, but DET to HG takes 0.21 to 0.30 ns on a 12 to 13 V/ns edge.
     - serious
     - Open: a faster DET to PGM to MPU path (wider NAND pull-down, a smaller first section of the
       main pull-up) or an earlier detector threshold.
     - diode_time_rise row on the dead_time_driver bench at tt and ss_hot (here, missed).
   * - R33
     - Falling-edge diode conduction is 0.21 ns at tt and 0.43 ns at ss_hot. NG floats during the dead
       time and is dragged to -0.82 V by the falling SW, SW reaches -1.4 V, and both switches see 4.4
       to 4.6 V at a 3.0 V input. The diode loss at ss_hot is about 25 mW against a 2 mW budget.
     - serious
     - Open: hold NG at PGND until the SW detector releases it, and shorten the SW to NG path.
     - diode_time_fall row (here, missed); the converter benches' switch_vds_max_v (to come with the
       NMOS stage in the converter).
   * - R34
     - The high side's fallback timer never fires within 4 ns at tt and ss_hot, and takes 3.66 ns at
       ff_cold. With a positive valley the diode conducted 1.15 ns, and at a start from rest with the
       low side off a pulse shorter than the timer never turns the high side on.
     - serious
     - To come: size the timer for 1.5 ns at ss_hot, square it, and keep it later than the low
       side's turn-off at ff_cold (0.77 ns).
     - boot_driver bench at four corners with a positive and a zero valley, printing the fallback
       delay (to come).
   * - R35
     - The low side's fallback timeout starts while the high side is still fully on (0.58 ns at tt,
       0.85 ns at ss_hot before it is off). A soft edge hides it; with a negative current at turn-off
       it would cause shoot-through.
     - moderate
     - To come: start the timeout from the high side's release, or gate the fallback device with a
       copy of the high side's off state. R31's fix shortens the overlap.
     - dead_time_driver bench with -0.1 A at turn-off, printing the gate overlap (to come).
   * - R36
     - The cascode of the LS_ON leg into the boot domain sees 4.9 V (tt) to 5.0 V (ss_hot) from drain
       to source while SW is high, near the 5.3 V breakdown; the request leg's cascode sees 4.0 V.
     - serious
     - Open: a stacked cascode whose gate follows the boot domain, or a boot PMOS gated from a
       detector of SW inside the boot domain so that the leg is not needed.
     - A stress scan of every device in the block benches with a row (to come).
   * - R37
     - With the clock stopped low, the lean driver holds the low side on: the inductor current reached
       -1.38 A and VOUT fell from 1.16 to 0.53 V before the 50 ns monitor turned both switches off.
     - moderate
     - To come: a maximum low-side time of about 1.5 periods after the last clock edge in the driver,
       or a shorter monitor timeout.
     - Clock-stop runs with the NMOS stage (to come; the clock_pause run on the first cut's stage is
       in the README).
   * - R38
     - A slow soft edge is finished by the 800 um main pull-up at 30 to 32 V/ns at ff_cold, at or over
       the 30 V/ns at which the shifter is meant to be qualified.
     - moderate
     - To come: limit the main pull-up until SW nears PVIN, or qualify the shifter at the measured
       slew.
     - sw_slew_max_v_per_ns of the boot_driver bench at ff_cold (here, printed, no row yet).
   * - R39
     - The boot_driver bench does not run the planned valleys (-163 mA at ss_hot, -26 mA at ff_cold,
       because the on-time is fixed), its on-resistance reads the high side while it is off, and its
       highest BOOT includes the bench's settling.
     - moderate
     - To come: on-time from vdd, the current set at the edge, the on-resistance while HG is high and
       the stress window after settling.
     - The bench printing the inductor current at each rising edge and failing when it is more than
       20 mA from the plan's valley (to come).
   * - R40
     - The comments gave 23 pC of high-side gate charge; the bench measures 28.6 to 38.8 pC.
     - minor
     - Comments corrected; the boot rail's headroom still holds (2.75 V at ss_hot).
     - boot_headroom row on the boot_driver bench at every corner (here).
   * - R41
     - Each switch was netlisted as one instance, so the kit's 35 ohm per-instance gate resistance sat
       behind HG and NG (0.41 and 0.49 ns). The high side's turn-off at 0.52 A cost 528 pJ, most of
       the converter's 60.1 mW of high-side channel loss.
     - serious
     - Here: each switch is the ten unit cells of its array, each its own instance. A cut-out of the
       turn-off gives 150 pJ against 575 pJ as one instance, and steady_150 at tt went from 51.7 to
       57.5%. The split exposed that the kit's body diodes barely conduct (design notes, "Body diodes
       that do not clamp SW"), so the switch stress is still open.
     - power_switches bench's measured loss, the diode-time rows and steady_150's breakdown (here).
   * - R42
     - The power_switches bench computed its loss from I_rms squared and the on-resistance plus the
       drive, with no edge or diode term: 56.7 mW for a stage that took about 130 mW in the converter.
     - serious
     - Here: the bench integrates ids times vds of every cell and the energy both drivers draw over
       whole cycles, at the converter's own peak and valley currents (within 20 mA, or no figure).
     - power_stage_loss, within 5.6% of steady_150's share at tt (here; the row itself misses).
   * - R43
     - The high side turned off 1.69 ns (tt) to 2.42 ns (ss_hot) after its request, mostly in the
       taper after the shifter, against 1.5 ns of blanking.
     - serious
     - Here: the pull-down's gate is driven straight from Q, a release leg empties Q, and the main
       pull-up is off before the pull-down conducts. Release 0.450 ns at tt, 0.497 ns at ss_cold,
       0.337 ns at ff_cold, still 0.619 ns at ss_hot. The blanking was kept, since the low side still
       gets 1.09 to 2.13 ns at maximum duty and the boot rail stays above 2.54 V.
     - hs_release row on the dead_time_driver bench with PWM held low, every corner (here; ss_hot
       pending).
   * - R44
     - The fallback timer fired 3.5 ns (ff_cold) to 7.2 ns (ss_hot) after the request, so a start
       from rest could not switch.
     - serious
     - Here in part: a faster timer and a fallback NAND. The high side now reaches 1.5 V above SW
       1.02 (ff_cold) to 2.14 ns (ss_hot) after the request from rest, against 1.2 to 1.5 ns. The
       spread is set by the pull-down's slow release of HG, not by the timer. Not yet started by
       the low side seen off, because the boot domain has no copy of NG.
     - fallback_delay row on the boot_driver bench from rest, every corner (here; three corners
       pending); startup at ss_hot switches from its first request (by hand, see the README).
   * - R45
     - The disabled boot rail had no DC path, so power_down set BOOT 0.6 V below PVIN and read the
       boot capacitor charging (24 uA), and found no operating point at ss_hot and ss_cold.
     - serious
     - Here: a 2 um PMOS gated by HG ties BOOT to PVIN while the high side is off (1 Mohm of rhigh
       left the operating point unsolvable), and power_down sets nothing on the stage with .ic.
     - power_down_current and power_down_clock_running at every corner (here).
   * - R46
     - Every regulating run started from values fitted at tt, so at ss_hot the output began about
       30 mV above its setting, the pump logic was not armed when the step came, and neither pump
       fired (65.5 mV on the rising step at ss_hot, 63.2 mV on the falling step at ff_cold).
     - serious
     - Here: make starts fits each corner's and setting's steady cycle over the load, and the decks
       pick it by vdd and, for the slow corners, by temperature through B sources. steady_150
       drifts at most 0.51 mV at every corner. The start still misses the settled output by
       3.4 mV at ss_hot and 1.2 V.
     - steady_drift_150 at every corner and both settings, and pump_acts_rise and pump_acts_fall at
       every corner (here).
   * - R47
     - startup, steady_200 with its mismatch samples and loop_gain had no figure with the NMOS stage.
     - serious
     - Here in part: each was run once at tt by hand, with its figures in the README. Running them in
       CI waits for the plan's run cost.
     - The by-hand runs named in the README (here); CI at every corner (to come).
   * - R48
     - After the rising step the output swung at about 12 MHz and the source pump fired again at
       each trough, and a sink pulse on a crest set the worst point (-47 mV, 136 ns after the step).
       The falling step's figure counted only the overshoot. The loop's crossover was 4.4 MHz.
     - serious
     - Here: the compensator's R3-C3 carries twice the gain (crossover 9.35 MHz, 87 degrees at tt),
       each pump follows its comparator and locks the other out for 8 cycles after any activity,
       and the feed-forward's branch current decays with R2 times C1 after the release. The
       figures count either sign and print the largest excursion after the first droop.
     - second_excursion_ratio_rise and _fall at every corner and both phases, the peak-deviation
       rows counting either sign, make load-steps at four phases, and loop_crossover by hand (here).
   * - R49
     - A step soon after EN met the pump's gates charging from 20 uA legs; the pumps traded
       pulses.
     - serious
     - Here: a bias-leg replica drives both gates until its timer ends.
     - pump ready rows in CI; wake rows by hand.

Design notes
============

Each entry is a failure met while building the first cut: what was seen, why, and what was done.
Figures come from the block benches at tt unless a corner is named.

Power stage, driver and pump
----------------------------

Driver bench would not start
   ngspice stopped with "timestep too small" at PVIN within femtoseconds. With ``uic`` the inner
   nodes of cap_cmim (behind its 55 mohm) and of rppd start at 0 V while PVIN starts at 3.3 V. The
   benches now start from an operating point instead of ``uic``.

Fallback gate drawn as the wrong function
   The fallback gate of the final stages had series NMOS and series PMOS. It is now a NOR of the
   request and the delayed request.

Low-side diode time on the falling edge
   SW fell to -1.36 V and the body diode conducted for 0.21 ns. The NG pull-up was too weak while SW
   slews at about 30 V/ns, and the Miller charge pulled NG to -0.34 V. The release PMOS pair was
   widened from 1200 to 2000 um, which gives 0.146 ns. This is still above the 0.1 ns aim. Part of
   the 0.3 V criterion is ordinary channel drop, since the low side sits at -0.19 V at 0.5 A.

Final-stage crowbar
   The pull-up and pull-down of each final stage shared one gate. The last taper stage is now split
   and skewed. This saved only 5% of the drive charge, so most of the driver overhead is node
   capacitance, not crowbar current.

Tapers on PVIN
   With the tapers on AVIN, their gate charge would add 2 to 3 mA to the controller current and
   break the quiescent row. The whole taper chain runs from PVIN and counts as gate drive.

Pump current overshoot (not fixed)
   The source pump overshoots by 75% for about 1 ns after it is enabled. The mirror drain node,
   about 10 pF at PVIN, empties into PUMP, and the gate-drain kick is about 0.09 V.

Efficiency below 65% (attempt 1)
   The power-stage bench gives a driver charge of 0.173 nC per cycle against 0.098 nC of switch gate
   charge, and 466 / 288 mohm (tt) or 722 / 398 mohm (ss_hot) for the high and low side. From these,
   switches with drive come to about 83 mW at both corners, and the efficiency to about 62%, by hand
   from the bench figures. Re-sizing at the ss_hot optimum (about 7900 / 5150 um) saves only 1 mW.
   What remains is the driver's own node charge and, beyond that, the bootstrapped NMOS high side.

The loop from ramp to comparator
--------------------------------

Error amplifier GBW of 98 MHz
   The input pair's bulk was at AVIN, and body effect raised its threshold to 1.11 V. The pair now
   sits in its own well tied to the tail, is wider, and the tail carries 520 uA.

Error amplifier bias points
   The fold nodes sat at 0.79 V and the PMOS cascode bias at 1.16 V. Both bias diodes were resized.
   A PMOS cascode then went into triode when the sinks were lengthened to 2 um, because one mirror
   device was left at 1 um and doubled the cascode-bias current. Its length now matches.

Error amplifier mirror pole near 200 MHz
   The PMOS load mirror was 40 um by 1 um. It is now 10 um by 0.5 um.

Error amplifier gain at 0.7 V output
   Gain was only 50 dB at ss_hot, because fold nodes at 0.5 V squeezed the NMOS cascode. Wider sinks
   and a lower cascode bias give 58.5 dB.

Error amplifier offset
   A 0.4 um input pair gave 3 mV sigma, because the kit's length mismatch dominates at short
   lengths. A 0.6 um pair, 360 um wide, gives 1.16 mV in a 40-draw run at tt that is not part of
   any bench.

Ramp amplitude at ss_cold
   A ramp current of (AVIN - VSG)/R gave a gain ratio of 4.74 at ss_cold, because VSG grows at slow,
   cold corners and at 3.0 V. The current now comes from an OTA that holds an AVIN/2 tap across a
   resistor. The first OTA had PMOS inputs, could not drive its follower high enough and regulated
   185 mV low, which a bench tuned around it had hidden. It is now an NMOS-input OTA. A PMOS-source
   version needed 0.5 to 5 pF of compensation and 0.2 to 0.5 us to start, so it was dropped.

Ramp reset too slow
   The ramp was still 70 mV above its floor at the end of the 1 ns reset. The reset switch is now
   16 um with a stronger driver.

Ramp one-shot current in power-down
   The one-shot drew 54 uA with the clock running and EN_H low. EN_H now gates its first and last
   gates.

PWM comparator delay
   The delay was 1.5 ns with alpha at 0.75, because the idle load node collapsed to 0.1 V between
   ramps and its recovery dominated. Alpha of 0.5 with a 200 uA tail gives 1.03 ns.

Sense divider lag
   The lag was 1.6 ns once the real comparator load was attached. The capacitors were retuned to
   3.0 and 2.65 pF. The lower one is matched to the present window comparator's input and must be
   retuned if that input changes.

Soft-start settling at ss_hot
   With the amplifier's real gate on VREF, the soft-start took 1.0 us to settle at ss_hot. The
   resistor was cut from 65 to 45 kohm, which gives 877 ns.

Modulator gain spread (open)
   The ramp slope rests on the product of rppd and cap_cmim, so the gain ratio spreads from 2.89
   (ff_cold) to 4.43 (ss_hot) and the predicted crossover from 6.6 to 10.3 MHz. A switched-capacitor
   or peak-regulated ramp would remove the spread.
   These predictions used a plant without the power stage's resistance. With the 0.37 ohm that
   loop_gain showed and the doubled R3-C3 gain, the measured crossover is 9.35 MHz at tt and
   8.03 MHz at ff_cold (section "The step handed to the loop").

Window, reference, bias and shifters
------------------------------------

Window comparator as one cross-coupled stage
   With a cross-coupled load at alpha of 1.07 the output did not switch at 10 mV overdrive, and
   later needed more than 10 ns. The hv PMOS pair reaches a gm/I of only 6 to 10 per volt, and the
   latch's collapsed node must swing about 0.5 V on a few microamps. The comparator is now a
   cascoded preamplifier with rppd loads, a second stage, a mirror and two inverters. Its hysteresis
   comes from a 0.55 uA sink that the output steers onto the losing preamplifier node, not from a
   cross-coupled load.

Window comparator bias and disable
   The bias mirror was dead because its diode sat on an inner net, not on IB. The IB disable switch
   was gated by the inverted enable and held IB at AVIN. A five-transistor second stage swung only
   0.14 to 1.88 V, took 4 ns to slew, and opened a 160 uA reverse path when pulled up for disable,
   so it was dropped.

Window comparator offset
   NMOS diode and cross-coupled loads set the mismatch at 2.0 mV sigma over 19 samples. rppd loads
   bring it to 1.4 mV. About -1 mV of systematic offset came from unequal drain voltages in the
   PMOS output mirror and was nulled by narrowing one side.

Window comparator tripping at -42 mV, 35 ns late (first cut)
   In the first cut's converter run the window tripped only 42 mV below the setting, 35 ns after
   the step. Three things added up: the taps stood 25 mV from the setting, the hysteresis sat on
   the trip side, so it moved the trip point outward instead of the release point, and the
   comparator took 2.6 ns at 10 mV of overdrive, more at 5 mV. The comparator is now a three-stage
   design with its hysteresis on the release side (a small PMOS from OUT into the losing
   input-stage node), the ladder has 144 units with taps one unit (16.7 mV at the output) from the
   setting, and the sense divider's lower capacitor was retuned to the new input (2.23 pF, lag
   0.043 ns).

Comparator current while disabled
   The first three-stage cut drew 124 uA with EN_H low. The disable now pulls IB to AVIN, which
   holds every PMOS tail off, and clamps OUT1 low, which would otherwise float with its mirror
   off.

Input pair length
   At 0.5 um the pair's offset was set by the kit's length mismatch rather than by its area, so a
   wider pair bought little. The pair is 200 um by 0.8 um (160 um2), which gives 1.30 mV sigma over
   24 samples at tt.

Positive feedback bistable at ss_cold
   Cross-coupling capacitors of 38 fF from each second-stage output to the opposite input-stage
   node made the comparator bistable at ss_cold: the loop gain passed one and the output stayed
   where it was. They are now 24 fF.

Second-stage load headroom
   The third stage's tail (TAIL3) runs out of headroom at 3.0 V unless the second stage's outputs
   follow AVIN, so the second-stage loads hang from a PMOS diode (KP) on AVIN rather than from a
   fixed level.

Threshold filters dragged by SENSE
   Each comparator's input capacitance (about 380 fF) and its gate-drain charge kick the threshold
   nets when SENSE moves fast. The VHI and VLO filters are 3 pF each.

Window ADC operating point at ff_cold
   The block bench of the window ADC did not find its operating point at ff_cold with both
   comparators inside their hysteresis. The bench now enables the window 20 ns into the run, from
   an operating point with the comparators off.

Window comparator speed against offset (open, three attempts)
   The specification's window rows ask for a trip within 2 ns at 5 mV overdrive, an offset whose
   3 sigma plus the ripple trough stays inside the taps, and at most 150 uA. Each attempt traded
   the delay against the offset (block bench at tt, offset over 24 samples):

   ==========================================  ============  ============
   Input pair                                  Trip at 5 mV  Offset sigma
   ==========================================  ============  ============
   Attempt 1: 8.7 um x 0.45 um                 2.34 ns       1.49 mV
   Attempt 2: 13 um x 0.45 um, 160 x 0.8 pair  2.57 ns       1.32 mV
   Attempt 3 (kept): 200 um x 0.8 um           2.70 ns       1.30 mV
   Longer still: 0.9 um                        3.05 ns       1.20 mV
   ==========================================  ============  ============

   None reaches 2 ns: the input pair's gate capacitance, which the offset needs, is what the tail
   current must slew. The kept design draws 141 uA, trips in 2.70 ns and releases in 2.78 ns at tt
   (3.19 ns at ss_hot, 2.40 ns at ff_cold) and trips 2.45 ns into a 3 ns excursion. On a 1.8 mV/ns
   ramp at the output the window ADC trips at +22.2 and -21.5 mV against 20 mV, with the static
   trip at +17.1 and -17.2 mV. The delay rows stand open.

BIAS_OK too early
   BIAS_OK rose at 14.5 ns, during a 2.5 times current overshoot of the start-up. The start-up kick
   is weaker and BIAS_OK also waits for a 60 ns timer.

level_up rise
   The rise took 0.8 ns because the weak latch PMOS pulled its node up. The output inverter is now
   driven from the other latch node. At the slow corners the shifter still takes 0.8 to 1.0 ns.

Block bench readings
   The window ADC's BELOW hysteresis read 0.5 to 1 mV high at 1.0 V because the soft-start capacitor
   was still moving VLO; the sweep now waits 2.5 us. The ladder's 1.5 uA "off current" was the
   soft-start capacitor still charging and is now read later.

Pump control logic
------------------

Release decided before the synchroniser saw the trip
   The directed logic test found the source pump released at the first edge after a trip, because
   the release looked at the two-flop synchronised BELOW, which had not yet seen the trip. A pump now
   releases only after two edges of hold, when the synchronised copy is valid.

Short trips
   A trip that ends before any clock edge sees it cannot set the hold register, so it gives a pump
   pulse as long as the trip. This is kept, because a trip shorter than a cycle means the output is
   already back inside the window. The directed test checks it.

Directed test started unreset
   The test held EN low from time zero, which gives no falling edge, so every register stayed
   unknown. The test now drives EN from unknown to low. The reset test in Icarus, which fails on any
   unknown output, is still to come.

Pump for one cycle after a VSEL change
   The directed test looked at the enables only at a few instants after each VSEL edge. Watched
   at every change, the source or sink pump was on for exactly one clock period after each of the
   40 changes: in the cycle in which the synchronised VSEL differs from its last value, the
   combinational block had already lifted and the pumps were not yet disarmed. The block now lasts
   through that cycle, and the test watches the enables continuously from the VSEL edge until the
   block is disarmed.

Converter integration
---------------------

AVIN and VDDL ringing at GHz
   The first converter runs took about 2,400 time points per 10 ns cycle. The AVIN and VDDL pins
   reach the die through 2 nH and had only junction capacitance on the die, so every current step
   rang at a few GHz. Damped decoupling (2 x 100 pF behind about 4 ohm on AVIN, 100 pF on VDDL) cut
   the time points to about 530 per cycle and the run time by 2.4 times.

Time step too small at the PVIN bondwire
   The first hard-switched turn-on stopped the run at a node between the 0.1 nH PVIN bondwire and its
   5 mohm. Each bondwire now has its skin-effect loss as a resistor across it, which damps the
   lossless inductor.

Operating point of the enabled converter
   The operating point with EN high failed to converge once the bondwire loss was added, and
   ngspice's transient fallback failed too. A 10 Gohm shunt from every node to ground (0.3 nA) lets
   it converge; the converter benches set it, the power-down bench does not.

Converter runs out of memory
   Four of eight parallel converter runs were killed by the kernel: without a save list every node
   was kept, about 4.8 GB per 1 us run. The decks now save only the vectors that the figures use.

Slow-corner convergence in the driver (open)
   At ss_hot and ss_cold the steady run stops with a time step too small at the SW-released
   pull-down of the high-side final stage, 36 to 275 ns into the run, and at ss_hot with the 1.0 V
   setting the operating point itself fails. The pre-biased start at tt
   stops the same way at 444 ns, at the same stage. Raising the iteration limit per time point did
   not move it. Not resolved.

Efficiency below 65% (attempt 1, measured)
   The first converter run gives 54.4% at tt and 1.2 V, 150 mA: 331 mW in for 180 mW out. The power
   stage with its driver is the largest loss (83 mW by its block bench), with the filter at about
   22 mW and the controller at 6.6 mW.

Controller current at the limit
   The AVIN current while regulating 150 mA is 2.0007 mA against 2 mA. The driver's latch,
   blanking and dead-time logic take 0.40 mA of it, against a 0.2 mA share in the budget.

Pump logic unknown when a run starts enabled (design review, finding 28)
   pump_control's reset synchroniser was cleared only by EN low, so a bench that started with EN
   high left every register unknown, and the DAC bridge turned an unknown enable into 0 V: the
   figures counted an undecided pump as an idle one. pump_control now also takes POR_N, a
   power-on reset from the always-on domain, which every converter bench holds low for the first
   25 ns; the bridge turns an unknown into half of VDDL, and the figure script fails on any enable
   between the rails. The reset test in Icarus, with EN low and with EN high at time zero, counts 2
   unknown outputs on the former logic and 0 now.

Comparator outputs shorted to the logic side (design review, finding 25)
   The controller named the 3.3 V comparator outputs ABOVE and BELOW and the 1.2 V copies above and
   below. SPICE folds case, so each pair was one net, and the AVIN-side comparator drove the VDDL
   logic input directly. The AVIN-side nets are now ABOVE_H and BELOW_H, a unit test fails on any
   two nets of one subcircuit whose names differ only in case, and every converter bench prints the
   highest voltage on each VDDL-side net and its excess over VDDL (56 to 69 mV at tt).

Converter runs started 40 to 70 mV from steady state
   The inductor's initial current was ignored, because ngspice reads ic= of an inductor only with
   uic, so every run spent its first few hundred ns settling and no figure could be read early.
   The converter benches now start as a steady cycle does at its clock edge: the inductor current
   comes from a start-up source, and the output capacitor, the amplifier's output, the
   compensator's integrator, the ramp and the driver's start flag are set to their steady values.

Operating point of the regulating converter
   With those values set, ngspice still failed to find the operating point from its own zero start
   in many runs. The benches now include a saved operating point as node sets, which
   make guess writes from the log of the last make speed run. It is saved again after each
   change of the netlist, because with the pump feed-forward added and the saved point without its
   four nodes, load_rise at ss_hot failed its operating point (singular matrix in the bias block),
   and it converged once the point was saved again. load_fall at ff_cold, which starts at 200 mA
   and 3.6 V, failed its operating point with every saved point tried, and with none, and with more
   gmin and source steps. It converges with EAO started 15 mV below the integrator instead of
   5 mV, so that start is used there alone. The saved point belongs to the 1.2 V setting, and at
   1.0 V it kept steady_150 at tt from converging, so the 1.0 V runs start from zero. That converges
   at tt, but not at ss_hot, ss_cold or ff_cold; a saved point of the 1.0 V setting is the next
   attempt.

Trapezoidal method stopping at the capacitor ESR
   Under the trapezoidal method the runs stopped with a time step too small at the node between a
   board capacitor and its ESR, where the ESR sat on the ground side. That node sat within
   millivolts of ground, where its Newton tolerance is 1 uV. Each ESR now comes first, so the inner
   node carries the capacitor's voltage.

Trapezoidal method against gear (design review, finding 15)
   The converter benches run the trapezoidal method at reltol 1e-3. It was checked once against
   gear at reltol 1e-4 on a whole load_rise at tt, clock phase 0, with the first-cut window: the
   peak deviation was 46.0176 mV against 46.0195 mV and the recovery 445.38 ns against 445.53 ns,
   for 1091 s of CPU against 3223 s. The power-down bench stays on gear, because the trapezoidal
   method read 0.47 uA there against 0.0225 uA.

Run cost above 0.5 s per simulated ns (open, attempts recorded)
   make speed runs 200 ns of steady_150 at tt and prints ngspice's own CPU time per simulated ns.
   The first cut took 2.6 s per ns under gear at reltol 1e-4. The trapezoidal method at reltol
   1e-3, KLU, merged resistor segments, one decoupling bank in the power stage and one on AVIN
   brought it to 0.775 s, and 0.741 s with the redesigned window (make speed on 2026-12-23),
   against 0.5 s:

   - xtrtol of 2 saved a fifth of the iterations, but the load step stopped 258 ns after the step
     with a time step too small at PVIN; rejected.
   - chgtol of 1e-13 moved the output by 1.5 mV; rejected.
   - tmax, abstol and itl4 changed neither the time points nor the iterations.

   What remains is the device count: the driver has 134 MOS against the plan's 60, the level
   shifters' input buffers add about 20 and the d_cosim buffers 32, and the ramp's one-shot 13.
   The leaner driver is the next issue's; the row stands open until then. CPU time varies by about
   25% from run to run on a loaded machine.

Steady run drifting more than 2 mV (open)
   Before the pump feed-forward, steady_150 at ss_hot and 1.2 V moved 2.37 mV across its measuring
   window. With the kept design it moves 0.73 mV there, 1.69 mV at ss_cold and 0.22 mV at tt, but
   2.79 mV at ff_cold. The start values are fitted at tt, and ff_cold at 3.6 V is furthest from
   it; whether that is the cause has not been checked.

Pump released before the loop carried the step (three attempts)
   With the window re-cut, the pump fired 15 ns after the 20 to 200 mA step, at -17.2 mV, and the
   first droop stayed within 27 mV, but the output did not recover: the pump held the output inside
   the window, so the loop's integrator (R1 with C1, about 150 ns) saw almost no error, the pump
   released, the output drooped again and tripped the window again. The loop parked with the
   inductor carrying the load less the pump. load_rise at tt, clock phase 0, schematic, each a
   whole run of the bench:

   ===============================================  =========  ========  ===========  ==========
   Attempt                                          Deviation  Recovery  Pump on      Pump charge
   ===============================================  =========  ========  ===========  ==========
   1: release at the window's hysteresis band       26.8 mV    987 ns    627 ns       101 nC
   2: release tapered down over 16 cycles in logic  25.0 mV    none      770 ns       124 nC
   3: pump enables into the integrator, 200 kohm    29.2 mV    395 ns    132 ns       11.0 nC
   3: pump enables into the integrator, 400 kohm    25.0 mV    315 ns    93 ns        14.2 nC
   3: pump enables into the integrator, 800 kohm    25.3 mV    455 ns    150 ns       22.6 nC
   ===============================================  =========  ========  ===========  ==========

   "None" means the output was still outside 12 mV of its final value at the end of the run, which
   the bench reads as 1000 ns. The taper made it worse: a weaker pump for longer hid the error from
   the integrator for longer. Attempt 3 adds pump_feedforward, a switched 400 kohm from FB to AGND
   while the source pump is on (from VOUT_S into FB while the sink pump is on). Against R1 it reads
   as an output 60 mV off, so the integrator keeps moving the duty while the pump holds, and the
   loop carries the step sooner. The pump still fires more than once (6, 4 and 6 pulses at 200,
   400 and 800 kohm), each pulse shorter than the last, and 400 kohm recovers soonest. These three runs
   had the resistors on the FB side of the switches. The kept block has the switches on the FB
   side, so that an idle branch loads the amplifier's input with one small drain.

   With the switches moved and both branches at 400 kohm, load_rise at tt gave 25.0 mV and 345 ns,
   but load_fall gave 32.1 mV and 835 ns: the integrator overshot after the falling step, and the
   source and sink pumps took turns for most of the run. The sink branch was then varied, with
   the source branch at 400 kohm (load_fall at tt, clock phase 0):

   ==========================  =========  ========  =======  ===========
   Sink branch                 Deviation  Recovery  Pump on  Pump charge
   ==========================  =========  ========  =======  ===========
   400 kohm                    32.1 mV    835 ns    164 ns   -7.6 nC
   800 kohm                    33.3 mV    935 ns    260 ns   -17.7 nC
   1.6 Mohm (kept)             20.4 mV    375 ns    71 ns    -11.3 nC
   none                        21.7 mV    907 ns    578 ns   -88.6 nC
   ==========================  =========  ========  =======  ===========

   The recovery does not fall steadily with the resistor, because it ends at whichever pulse of the
   pumps' exchange happens to be the last, so the kept value is the one that stopped the exchange,
   not an optimum. The figures of the kept block at every corner and phase are in the README.

Second droop after the rising step (open)
   With the kept feed-forward, load_rise at tt droops again about 200 ns after the step, and
   deeper than the first time: 47.3 mV at 455 ns against 25.1 mV at 265 ns (clock phase 0), 46.5 mV
   against 29.8 mV at phase 5. The source pump's fourth pulse, held for two clock edges after the
   trip, carries the output from the lower trip point past the upper one (+24 mV), which turns both
   pumps off and fires the sink pump, and the loop answers the overshoot with a cycle of 20% duty.
   With the inductor's 0.12 A/ns fall over that cycle the output drops 29 mV in 5 ns. Two causes
   stand out: a pulse of two edges at 160 mA moves the output by more than the whole window once
   the loop carries most of the load, and the feed-forward's share through R2 is given back at each
   release (design review, R29). The row holds (47.3 mV against 50 mV), but the margin is small.
   A release at the first clock edge after the comparator clears, and a feed-forward that outlasts
   the pump, are the next attempts.

NMOS power stage
----------------

The second power stage has an sg13_hv NMOS high side in an isolated p-well on SW, driven from a
boot rail, and a driver of 60 devices. It runs in its block benches only: the converter still
places the first cut's PMOS stage (pmos_dead_time_driver, pmos_power_switches), for the reasons in
the last entry of this section. Figures in this section come from the block benches run by hand
(boot_driver at ss_hot with a -0.23 A valley unless named, dead_time_driver and power_switches at
tt and ss_hot) unless a converter run is named.

Boot shifter latch did not switch
   The first boot_driver carried HS_ON into the BOOT-SW domain with a cross-coupled latch pulled
   down through three cascodes (gates on BOOT, SW and AVIN). The pulled node only reached SW + 1.4 V
   (SW + 2.0 V at ss_hot), which left no overdrive to flip the latch, and widening the stacks only
   added charge that the latch had to move. With the latch never set, the boot PMOS stayed on while
   SW rose and BOOT emptied into PVIN at 130 to 165 pC a cycle. The shifter is now a current leg:
   HS_ON draws about 0.1 mA from BOOT through one PVIN-gated cascode into a diode-connected PMOS,
   whose mirror beats a fixed sink on Q. There is no ratio fight, so it works from 1.5 V of boot
   voltage, at the cost of the leg's current during the on-time and about 4 V across the cascode
   while the leg is off and SW is high.

Boot PMOS on while SW rose
   The boot PMOS gate BG is pulled to SW while LS_ON holds node N low and returned to BOOT by a weak
   PMOS when LS_ON falls. The weak pull-up and an inverter of 4 um driving 80 um of gate left BG low
   for 1.5 ns, past the start of the rising edge, and the boot rail gave 86 pC a cycle back to PVIN.
   BG is now a NAND of the LS_ON copy and the request Q, which rises about 1 ns before SW can, and
   the stages in both paths are tapered. The charge back into PVIN is 8 pC a cycle at ss_hot,
   10.7 pC at tt and 13.6 pC at ff_cold, part of it gate and junction charge of the devices on PVIN.

Request buffer overloaded
   The first inverter after Q (1 um) drove 80 um of NAND gates, so QD rose 1.5 ns after Q and the
   high side waited for it after SW had risen. A third inverter now drives the BG NAND.

Crowbar in the high side's final stage
   The main pull-up (800 um) and the pull-down (200 um) turned over together when the request fell,
   and drew 6 mA each on average from BOOT, which the boot PMOS then refilled at 9.7 mA. The pull-up's
   gate now rises through an 80 um device and the pull-down's gate through a 6 um one.

Rising-edge diode time
   With a soft edge of about 15 V/ns at ss_hot, each stage between SW and HG costs about 1 V of the
   swing. With the detector set to trip with SW 1 V under PVIN and two buffers after it, the body
   diode conducted 0.69 ns. The detector is now a PMOS whose gate is PVIN, which trips with SW at 1 to
   1.5 V, and it drives the NAND directly, so the high side comes on as SW reaches PVIN: 0.32 ns at
   ss_hot and 0.195 ns at tt, against 0.1 ns. A slower edge is finished hard from there. Still open:
   the NAND and the main pull-up's gate take 0.2 ns, and HG starts about 1 V below SW, dragged there
   by the gate-drain charge while SW rises.

Detector held half on
   With only a weak pull-down (0.5 um by 1 um, so the trip point stays low), DET was still at 1.1 V
   above SW when the next edge came, and the main pull-up half conducted before SW moved. A 2 um
   device gated from the inverse of the request now empties DET while the request is off. Gated
   from QB instead, the operating point of the boot_driver bench failed at ff; from QE it converges.

Boot rail without a DC path
   The boot rail reaches its DC value only through logic that it supplies itself, and in the
   disabled converter only through the boot PMOS's well junction, so the operating point failed in
   the isolbox diode. The boot_driver bench sets the boot rail to PVIN with .ic, as the low side's
   on-time leaves it; a converter start from rest needs it set 0.6 V below PVIN.

Low-side falling edge (open, from the dead_time_driver's own runs)
   The low side's drain junction hardly clamps, so SW falls at 25 to 30 V/ns to -1.5 to -2 V before
   NG rises, and the release path (detector, MPU's gate, NG) takes about 0.23 ns: 0.21 ns of diode
   conduction at tt and 0.38 ns at ss_hot. A higher trip point, a resized pull-up stage, holding the
   pull-down on through the release and a weaker pull-down drive did not bring it under 0.2 ns at tt.
   A common-gate detector with its source on SW gave 0.22 ns but drove MPU's gate to -0.5 V and closed
   a loop through SW, so it was not kept.

Premature low-side release
   With the release device below the request device in the pull-up's gate stack, the request's edge
   kicked the detector output through the release device's gate-drain charge and turned the low side
   on with the high side still on. The release device now sits above the request device.

Start flag drained a pre-bias
   The first cut's flag set on any latch pulse. It is now set only while the high side is requested
   and SW is seen high, and 0.25 ns latch pulses into a 0.6 V pre-biased output leave the low side off
   (driver bench by hand, tt).

Losses counted from channel currents missed the gate drive
   A first loss breakdown counted every device of the power stage by its channel current times its
   drain-source voltage. In a check of an inverter driving a 2000 um gate at 100 MHz, that found
   2.49 mW of the 4.73 mW drawn from the supply, because PSP puts a gate resistance in every device
   and the charge lost in it shows in no saved current. The drivers are now counted by what their
   devices draw from PVIN or BOOT, and the switches by what they dissipate. On the first cut's
   steady_150 at tt the parts then add up to 330.2 mW against 331.2 mW in (-0.31%), with 44.6 mW of
   gate drive, the largest single loss after the switches (35.3 mW high side, 18.9 mW low side) and
   the filter (23.1 mW).

Clock monitor timer
   A 0.17 pF timer timed out 59.7 ns after the last falling edge at tt and 64.4 ns with the clock held
   high, and the rppd and cap_cmim corners spread the timeout by about 1.7 times. At 0.13 pF it is
   37.8 to 63.8 ns over the corners, 68.7 ns with the clock held high at ss_hot. The timer is emptied
   by a pulse at each rising edge, so a clock held high times out like one held low.

Operating point with the clock monitor
   With the driver enabled by READY (BIAS_OK and CLK_OK), the first cut's steady start failed to find
   its operating point, though the same circuit converged with the driver on EN_H and the pump on
   CLK_OK. The saved operating point had no entries for the new nodes (see "Steady starts failed once
   the clock monitor was wired in" below).

NMOS stage not yet in the converter (previous delivery)
   A start-up into 150 mA at tt with the NMOS stage placed (a debug run by hand, EN at 100 ns) did
   not switch from 200 to 400 ns although READY was high, then ran at 77 to 89% duty and carried
   the output to 1.58 V by 625 ns, with the soft-start at 0.65 V, and stopped at 649.6 ns with a
   time step too small at the PVIN bondwire, at a falling edge. Together with the review's serious
   findings on this stage (design review, R31 to R34 and R36), that left too little time to bring
   the load steps back within their rows at every corner, so the converter keeps the first cut's
   stage in this delivery and the NMOS stage waits for those repairs.

NMOS stage in the converter: operating point
   With the NMOS stage placed, the steady start at tt and 1.2 V failed every gmin and source step,
   with a singular matrix in the new driver. Node sets for the stage's logic at the clock edge (low
   side on, boot capacitor at PVIN) let it converge at 150 mA, but not at 200 mA nor at 1.0 V. Held
   with .ic instead (benches/stage_guess.sp), the 1.2 V point converges at 20, 150 and 200 mA
   without any stepping. The 1.0 V point still failed, with or without the 1.2 V node sets, and now
   starts from a point of its own saved by make guess (benches/guess_1v0.sp, from
   benches/point_1v0.sp). The first of those was taken from a 1.6 us run at tt that started at the
   1.2 V point and switched VSEL to 1.0 V at 20 ns.

   Dropping the driver's EN_H input (READY is low whenever EN is) also broke the operating point at
   150 mA, although the logic state is the same, so the input stays.

NMOS stage in the converter: time step too small at PVIN
   steady_150 at tt stopped at 178.4 ns with a time step too small at the PVIN bondwire. At that
   falling edge the high side's gate had fallen, SW swung to -0.6 V and the low side's body diode
   took the inductor's 0.52 A while NG was still at -0.36 V on its way up. Under the trapezoidal
   rule the same kind of stop came back at other edges whatever was tried: xmu 0.3 passed that edge
   but stopped a 1.0 V run at 288 ns, abstol 1e-9 stopped at 198 and 328 ns, vntol 1e-5 at 58 ns,
   itl4 200 at the same 178.4 ns. Gear at reltol 1e-3 ran the first of those runs to its end
   (350 ns) with 1.4 times the trapezoidal rule's time points, and gear at reltol 2e-3 ran both to
   their end (350 and 400 ns) with 1.1 times, so the converter benches now run gear at reltol 2e-3.

Low-side hold through the dead time (attempt 1 on R33, not kept)
   To keep NG from floating in the dead time, MPDL's gate was made a NAND of the request and SWL, so
   that the pull-down held NG at PGND until SW was seen low. NG then stayed within 70 mV of PGND,
   but the pull-down now fought MPU's turn-on, and the low side's body diode conducted 0.338 ns on
   the falling edge at tt against 0.210 ns before (dead_time_driver_bench), with SW down to -1.36 V.
   The change was taken back.

Efficiency below 65% (attempt 2, NMOS stage, measured)
   With the NMOS stage in the converter, steady_150 at 1.2 V gives 51.7% at tt (348.5 mW in for
   180.1 mW out), 53.0% at ss_hot, 54.7% at ss_cold and 50.0% at ff_cold, lower than the first cut's
   54.4% at tt (run D of the README). The breakdown at tt: filter 22.9 mW, high side 60.1 mW and low
   side 28.5 mW in their channels, gate drive 28.7 mW, the rest of the drivers 10.7 mW, boot supply
   2.1 mW, decoupling 2.1 mW, body diodes 1.9 mW, controller 5.8 mW, pump 0.2 mW; the parts come to
   343.1 mW (-1.57%). The drive fell from 61.9 to 39.4 mW as planned, but the channel losses rose
   from 54.2 to 88.6 mW. In the waveforms of that run the high side's turn-off at the 0.52 A peak
   takes about 0.5 ns: HG falls to about 0.4 V above SW within 0.4 ns and then SW falls from 3 V to
   -0.9 V while the high side still carries 0.38 to 0.47 A, about 1.6 W at the worst point. The low
   side shows 0.15 A with its gate at 0.1 V while SW rises. The stage's block bench, open-loop at
   about the same current, gave 56.7 mW for switches and drive together; why the converter's edges
   cost so much more has not been traced. The next attempt is a faster high-side pull-down (R31) with
   the low side's fallback started from the high side's release (R35).

Start values at the other corners (open)
   The regulating benches start from values fitted at tt. At ss_hot the output then starts about
   30 mV above its setting and settles only after about 200 ns, so the pump logic, which arms after
   eight cycles inside the window, is still disarmed when the step comes at 250 ns, and neither pump
   fires in the load steps at ss_hot; at ff_cold the sink pump does not fire on the falling step
   either (63 mV). steady_150 drifts 8.7 mV at ss_hot and 4.7 mV at ff_cold. Runs of 1.5 us at 150 mA
   and 1.2 V at ss_hot, ss_cold and ff_cold were started to fit start values for each corner. The
   ss_hot run gives, at the clock edge, 0.499 A in the inductor (0.279 A at tt), the integrator at
   1.127 V (1.155 V), EAO 4.8 mV above it (4.5 mV below at tt), the ramp at 1.401 V against the
   1.603 V that the start sets, and its floor at 0.877 V. ss_cold gives 0.383 A, 1.158 V, EAO level
   with the integrator, the ramp at 1.484 V and the floor at 0.917 V; ff_cold 0.150 A, 1.191 V, EAO
   8.8 mV below, the ramp at 1.984 V and the floor at 0.840 V. None of it is used in this delivery,
   because no converter run could be repeated with it before the CI run. ss_hot and ss_cold share
   their supply and every parameter the decks can see, so the start also needs a way to tell the
   temperature apart.

Mode changes with the NMOS stage (open)
   At tt, clock_pause stopped at 816.8 ns and enable_cycle at 1609.8 ns with a time step too small at
   PVIN, under gear too. clock_late, a start from rest, found no operating point: the disabled
   converter's boot rail has no DC path. The starts from rest (start.sp, clock_late.sp) and
   power_down now hold the stage's logic and the boot rail at 0.6 V below PVIN for the operating
   point (benches/stage_off.sp), which converged for clock_late's first nanosecond and for power_down
   at tt and ff_cold, but not at ss_hot and ss_cold; clock_late was not rerun to its end. power_down
   then reads 25.4 uA at tt and 23.6 uA at ff_cold, nearly all from PVIN, against 0.226 uA with the
   first cut's stage, most likely the boot capacitor charging from its set value (open).

Mode changes
------------

These runs are make targets at tt (make modes), with their figures in the README.

Clock pause discharges the output (open)
   With the clock stopped low for 200 ns at 150 mA, the first cut's driver keeps the low side on
   until the monitor times out about 50 ns later. The inductor current reaches -1.34 A, the output
   falls from 1.2 to 0.66 V, and at the turn-off SW rings to 4.98 V. When the clock returns, the low
   side turns on again and pulls the partly charged output from 0.34 V to -0.05 V before the
   soft-start brings it up; the run ends 42 mV low. The driver needs a maximum low-side time of
   about 1.5 periods after the last clock edge.

Enable cycle under a 200 mA sink
   While disabled, the bench's current sink pulls the output below ground at 2 mV/ns, to -0.74 V
   when EN returns, until a body diode path through the inductor holds it. The restart overshoots
   to 1.332 V (+132 mV) 530 ns after EN, most likely because the integrator winds up while the
   output is negative. Not traced further.

Slow VSEL change
   The output's tail has a time constant of about 350 ns, against the 190 ns of the soft-start's RC
   in the path from VSET to VREF, so both directions settle in 645 to 670 ns. The pump does not fire,
   as the VSEL disarm intends.

Steady starts failed once the clock monitor was wired in
   Every start from the saved operating point stopped with a time step too small in ngspice's
   transient fallback, because the point had no entries for the monitor, its shifter and the logic
   enable. With nodesets for those nodes at a running clock, steady_150 at tt and load_rise at ss_hot
   converged (40.95 mV, 647 ns), and benches/monitor_guess.sp keeps those nodesets beside the saved
   point. A saved point taken instead from a start-up into 150 mA at its clock edge 2.39 us in (a
   2.4 us run at tt, about 0.6 s of CPU per simulated ns) covered every node, but steady_150 at tt
   then found no operating point by gmin or source stepping and fell back to ngspice's transient
   one, likely because the start-up's cycle sits a few millivolts and a few tens of millivolts of
   EAO away from the fitted values that operating_point.sp sets with .ic. It was not kept.

1.0 V operating point with the monitor's nodesets
   With the monitor's nodesets applied at both settings, the first clean-clone CI run of this
   delivery found no operating point for steady_150 at tt and 1.0 V (regulation_typical gave no
   value). The 1.0 V setting starts from zero, as before, and takes the nodesets only with the saved
   point at 1.2 V; a run by hand of steady_150 at tt and 1.0 V then converged by gmin stepping.

Corner crossings
----------------

Each block bench, with bias_startup and power_down, was run once by hand at the crossings that no
locked corner covers, with ``signoff sim sim/crossings.toml BENCH --corner CROSSING --samples 0``
on the blocks of commit 73fb55e (the converter of power_down then still had the first cut's PMOS
stage). The crossings are fast_hot_low (ff, 3.0 V, 85 C, bcs passives), slow_bcs (ss, 3.0 V, 85 C,
bcs passives) and fast_wcs (ff, 3.6 V, -40 C, wcs passives). Slow and cold is the locked ss_cold,
where CI runs only a few block benches, so the others were run there the same way. power_down runs
at its row's 85 C whatever the crossing. Mismatch rows were not run. Of 166 row checks, 124 met, 29
missed and 13 found no operating point.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Crossing
     - Result
   * - bias
     - slow_cold
     - all 1 rows met
   * - bias
     - fast_hot_low
     - all 1 rows met
   * - bias
     - slow_bcs
     - all 1 rows met
   * - bias
     - fast_wcs
     - all 1 rows met
   * - bias (start-up)
     - fast_hot_low
     - all 1 rows met
   * - bias (start-up)
     - slow_bcs
     - all 1 rows met
   * - bias (start-up)
     - fast_wcs
     - all 1 rows met
   * - boot_driver
     - fast_hot_low
     - all 1 rows met
   * - boot_driver
     - slow_bcs
     - all 1 rows met
   * - boot_driver
     - fast_wcs
     - all 1 rows met
   * - clock_monitor
     - fast_hot_low
     - all 2 rows met
   * - clock_monitor
     - slow_bcs
     - all 2 rows met
   * - clock_monitor
     - fast_wcs
     - all 2 rows met
   * - compensator
     - slow_cold
     - all 2 rows met
   * - compensator
     - fast_hot_low
     - all 2 rows met
   * - compensator
     - slow_bcs
     - all 2 rows met
   * - compensator
     - fast_wcs
     - all 2 rows met
   * - converter (power-down)
     - fast_hot_low
     - all 2 rows met
   * - converter (power-down)
     - slow_bcs
     - 0 of 2 met; missed: supply_clock_running_ua (no operating point), supply_ua (no operating point)
   * - converter (power-down)
     - fast_wcs
     - all 2 rows met
   * - current_pump
     - slow_cold
     - all 4 rows met
   * - current_pump
     - fast_hot_low
     - all 4 rows met
   * - current_pump
     - slow_bcs
     - all 4 rows met
   * - current_pump
     - fast_wcs
     - all 4 rows met
   * - dead_time_driver
     - slow_cold
     - 0 of 2 met; missed: diode_fall_ns = 0.2956 ns, diode_rise_ns = 0.291 ns
   * - dead_time_driver
     - fast_hot_low
     - 0 of 2 met; missed: diode_fall_ns = 0.3297 ns, diode_rise_ns = 0.2343 ns
   * - dead_time_driver
     - slow_bcs
     - 0 of 2 met; missed: diode_fall_ns = 0.4797 ns, diode_rise_ns = 0.2954 ns
   * - dead_time_driver
     - fast_wcs
     - all 2 rows met
   * - error_amplifier
     - slow_cold
     - all 3 rows met
   * - error_amplifier
     - fast_hot_low
     - 2 of 3 met; missed: gbw_mhz = 169.5 MHz
   * - error_amplifier
     - slow_bcs
     - 2 of 3 met; missed: gbw_mhz = 161.5 MHz
   * - error_amplifier
     - fast_wcs
     - all 3 rows met
   * - level_down
     - slow_cold
     - all 2 rows met
   * - level_down
     - fast_hot_low
     - all 2 rows met
   * - level_down
     - slow_bcs
     - all 2 rows met
   * - level_down
     - fast_wcs
     - all 2 rows met
   * - level_up
     - slow_cold
     - 0 of 2 met; missed: delay_fall_ns = 0.7631 ns, delay_rise_ns = 0.8099 ns
   * - level_up
     - fast_hot_low
     - 0 of 2 met; missed: delay_fall_ns = 0.5686 ns, delay_rise_ns = 0.5239 ns
   * - level_up
     - slow_bcs
     - 0 of 2 met; missed: delay_fall_ns = 0.9517 ns, delay_rise_ns = 0.9673 ns
   * - level_up
     - fast_wcs
     - all 2 rows met
   * - power_switches
     - slow_cold
     - all 2 rows met
   * - power_switches
     - fast_hot_low
     - all 2 rows met
   * - power_switches
     - slow_bcs
     - all 2 rows met
   * - power_switches
     - fast_wcs
     - 0 of 2 met; missed: drive_ratio = 0.5562, switch_loss_mw = 65.18 mW
   * - pump_feedforward
     - slow_cold
     - all 3 rows met
   * - pump_feedforward
     - fast_hot_low
     - all 3 rows met
   * - pump_feedforward
     - slow_bcs
     - all 3 rows met
   * - pump_feedforward
     - fast_wcs
     - all 3 rows met
   * - pwm_comparator
     - slow_cold
     - all 1 rows met
   * - pwm_comparator
     - fast_hot_low
     - all 1 rows met
   * - pwm_comparator
     - slow_bcs
     - all 1 rows met
   * - pwm_comparator
     - fast_wcs
     - all 1 rows met
   * - ramp_generator
     - slow_cold
     - all 1 rows met
   * - ramp_generator
     - fast_hot_low
     - all 1 rows met
   * - ramp_generator
     - slow_bcs
     - all 1 rows met
   * - ramp_generator
     - fast_wcs
     - 0 of 1 met; missed: iq_ua = 157.9 uA
   * - reference_ladder
     - slow_cold
     - all 1 rows met
   * - reference_ladder
     - fast_hot_low
     - all 1 rows met
   * - reference_ladder
     - slow_bcs
     - all 1 rows met
   * - reference_ladder
     - fast_wcs
     - all 1 rows met
   * - sense_divider
     - slow_cold
     - all 1 rows met
   * - sense_divider
     - fast_hot_low
     - all 1 rows met
   * - sense_divider
     - slow_bcs
     - all 1 rows met
   * - sense_divider
     - fast_wcs
     - all 1 rows met
   * - soft_start
     - slow_cold
     - all 1 rows met
   * - soft_start
     - fast_hot_low
     - all 1 rows met
   * - soft_start
     - slow_bcs
     - all 1 rows met
   * - soft_start
     - fast_wcs
     - all 1 rows met
   * - window_adc
     - slow_cold
     - 2 of 4 met; missed: above_trip_slope_mv = 21.71 mV, below_trip_slope_mv = -21.06 mV
   * - window_adc
     - fast_hot_low
     - 2 of 4 met; missed: above_trip_slope_mv = 23.07 mV, below_trip_slope_mv = -22.37 mV
   * - window_adc
     - slow_bcs
     - 2 of 4 met; missed: above_trip_slope_mv = 23.24 mV, below_trip_slope_mv = -22.61 mV
   * - window_adc
     - fast_wcs
     - 0 of 4 met; missed: above_trip_mv (no operating point), above_trip_slope_mv (no operating point), below_trip_mv (no operating point), below_trip_slope_mv (no operating point)
   * - window_comparator
     - slow_cold
     - 5 of 7 met; missed: delay_fall_ns = 3.106 ns, delay_rise_ns = 2.942 ns
   * - window_comparator
     - fast_hot_low
     - 5 of 7 met; missed: delay_fall_ns = 2.911 ns, delay_rise_ns = 2.838 ns
   * - window_comparator
     - slow_bcs
     - 5 of 7 met; missed: delay_fall_ns = 3.101 ns, delay_rise_ns = 3.014 ns
   * - window_comparator
     - fast_wcs
     - 0 of 7 met; missed: delay_fall_ns (no operating point), delay_rise_ns (no operating point), excursion_trip_ns (no operating point), hysteresis_mv (no operating point), iq_ua (no operating point), off_na (no operating point), offset_mv (no operating point)

Window comparator at ff with wcs passives (open)
   At fast_wcs the window comparator and the window ADC find no operating point at -40 C. Run at
   27 C instead, the comparator chatters about its trip point (OUT toggles 11 times in 80 ns on the
   slow sweep), the hysteresis falls to 0.99 mV and the static trips to +9.6 and -8.6 mV. At ff_cold,
   with bcs passives, it behaves normally. The likely cause is too much loop gain in the positive
   feedback through the cross-coupling capacitors and rppd loads when fast devices meet high
   resistors. Not mended yet; it stands in signoff/pending under corner_crossings.

Other misses at the crossings (open)
   level_up takes 0.52 to 0.97 ns at the slow and low-supply crossings against 0.5 ns, the error
   amplifier reaches 162 to 170 MHz hot, the ramp generator draws 158 uA at fast_wcs, and the power
   stage's bench gives 65.2 mW and a drive ratio of 0.556 at fast_wcs (64.9 mW and 0.556 at
   ff_cold, so from the 3.6 V input rather than the passives). power_down found no operating point
   at slow_bcs. The diode times, comparator delays and slope trips miss as they do at tt.

Power stage repair
------------------

The NMOS stage was reworked after its review in the converter: the switches as arrays of unit
cells, a measured stage loss, the high side's own release path, a fallback timer that fires, and a
DC path for the disabled boot rail. Figures here come from the block benches, run by hand with
``signoff sim signoff/peak_window.toml BENCH --corner CORNER`` on the commits named, unless a
converter run is named.

Switch gate behind the per-instance gate resistance
   The kit's sg13_hv NMOS puts 35 ohm in series with the gate of every instance, whatever its width,
   so the 5000 um high side netlisted as one instance had a 0.41 ns gate time constant behind HG. In
   a cut-out deck of the high side's turn-off at 0.52 A (ideal PVIN, BOOT held 3.3 V above SW, a
   200 um pull-down), the edge cost 575 pJ as one instance and 150 pJ as ten cells of 500 um. Each
   switch is now the ten unit cells of its array, each its own instance. In steady_150 at tt the
   efficiency went from 51.7 to 57.5% and the high side's channel loss from 60.1 to 36.1 mW.

Body diodes that do not clamp SW
   The split made the stress worse: in the dead_time_driver bench at tt the low side saw 5.99 V and
   the high side 5.52 V (4.11 and 4.26 V before). A DC sweep of one 500 um and one 5000 um sg13_hv
   NMOS with the body on the source shows why. The drain-body diode passes 0.9 and 1.2 mA at 1 V
   forward and 10.3 and 10.8 mA at 3 V, nearly the same for both, so the model limits the diode's
   current per instance. The switches' body diodes therefore never carry the inductor current in
   the dead time. SW flies past the rail until a channel conducts, in reverse while its gate is
   still low, and with the split gates now following their drivers closely, the high side's gate
   no longer rode up with SW through its own gate resistance. SW reached 5.95 V at the rising edge
   with HG 1.8 V below it. Every edge must therefore be finished by a channel, which makes the
   diode-time rows the switch-stress rows too.

Stage loss from a formula
   The power_switches bench added the conduction loss from I_rms squared and the on-resistance to
   the drive, and read 56.7 mW for a stage that took about 130 mW in the converter. It now
   integrates ids times vds of every cell and the energy that both drivers draw from PVIN and AVIN
   over three whole cycles, with PWM ended at an inductor-current threshold that four short fitting
   runs centre on 150 mA. The figure is printed only when the peak and valley currents are within
   20 mA of the converter's (+531.8 and -231.8 mA at 3.3 V). On commit b88119f it gave 86.8 mW at
   tt, against 92.0 mW for the same groups in steady_150 at tt (-5.6%). Most of the gap is the
   converter's way of counting the drivers by each device's channel current at its rail, which
   counts charge that flows back into PVIN or BOOT as drawn (40.9 against 35.9 mW measured at the
   drivers' ammeters). Four problems met on the way: the switch currents saved by a control-section
   save stayed at their operating-point value after alterparam and reset (now .save lines), the
   output started 80 mV low after a refit (VSTART now scales with the start current), ss_hot
   stopped with a time step too small in a high-side cell as SW overshot PVIN by 2.4 V (a 5 ps step
   limit), and at ff_cold a refit start put PWM high at the operating point (PWM now held low
   there).

High side's release through the shifter's taper
   The high side turned off 1.69 ns (tt) to 2.42 ns (ss_hot) after HS_ON fell, because the
   pull-down waited on Q, then a 10 um device into 226 um of gate, then 16 um into the 200 um
   pull-down. The pull-down's gate is now an inverter straight from Q, a cascoded release leg from
   an AVIN inverter empties Q into AGND when the request ends, and the main pull-up's gate is low
   only while the request holds, SW has risen and the timer has not fired, so it is off before the
   pull-down conducts. The release went to 0.474 ns at tt and 0.649 ns at ss_hot with a 400 um
   pull-down, and to 0.450 and 0.619 ns with 500 um (dead_time_driver bench, PWM held low).
   Attempts that were not kept:

   .. code-block:: text

      Change                                            Release, tt / ss_hot   Why not kept
      three-stage chain from Q, fan-out about four      0.70 ns (tt)           main pull-up off only at 0.76 ns
      main pull-up's gate from an 80 um PMOS on Q       0.60 ns (tt)           overlap
      pull-down's gate from the main pull-up's gate     1.16 ns (tt)           slower
      release leg with its source on HS_ON              hung                   held HS_ON at 1.3 V
      release leg without a PMOS parking its node       Q rose 1.87 ns late    fallback 3.16 ns
      600 um pull-down                                  0.379 / 0.563 ns       time step too small at PVIN (tt)
      48 um release leg                                 - / 0.622 ns           diode rise 0.222 ns
      NMOS follower for the release node                - / 0.607 ns           diode rise 0.380 ns

   At ss_hot the release splits into 0.22 ns from HS_ON to Q (HS_ON is driven by a 4 um device and
   sees 32 um of gate here), 0.13 ns from Q to the pull-down's gate and 0.30 ns for HG's discharge,
   with SW falling 4.6 V against the gate-drain charge.

Fallback timer that did not fire
   The fallback timer charged through a 0.5 by 2 um PMOS and fired 3.5 (ff_cold) to 7.2 ns (ss_hot)
   after the request, so a start from rest, where SW never rises by itself, could not switch. The
   timer is now a 5 um PMOS into a 3 by 3 um cap_cmim, the fallback devices are two 100 um cells
   driven by a NAND of the timer, Q and an HG detector, and a keeper holds HG once it is near BOOT.
   From rest the high side reaches 1.5 V above SW 1.46 ns after the request at tt, 2.14 ns at
   ss_hot, 1.68 ns at ss_cold and 1.02 ns at ff_cold (boot_driver bench). The timer itself does not
   set this spread: a 4 by 4 um capacitor moved it by less than 1 ps. The pull-down's gate falls
   slowly as Q creeps toward BOOT through the 0.6 mA mirror, and the pull-down fights the fallback
   device until about 1.8 ns at ss_hot. A stronger pull of Q to BOOT shortened the delay at every
   corner, but the ratio between ss_hot and ff_cold stayed at about 2.05. An rppd timer spread 2.0
   times, against 2.2 for the PMOS, and a third fallback cell slewed SW at 51.6 V/ns from rest at
   ff_cold. The window also clashes with the low side's turn-off at ss_hot, where NG falls through
   1.5 V about 1.55 ns after the request. The timeout is not yet started by the low side seen off,
   because the boot domain has no copy of NG (LS_ON falls with the request).

Disabled boot rail without a DC path
   The disabled boot rail's only DC path was the boot PMOS's source-to-well junction, so power_down
   set BOOT 0.6 V below PVIN with .ic and then read the boot capacitor charging through that
   junction (24 uA). 1 Mohm of rhigh from PVIN to BOOT was tried first: the operating point failed
   at tt by gmin stepping, source stepping and the transient fallback, with every solver option
   tried, and converged only with a tie below about 10 kohm, which would cost 0.3 mA through each
   on-time. The rail is now tied to PVIN by a 2 um PMOS whose gate is HG, on whenever the high side
   is off. It costs about 0.2 pC a cycle back into PVIN at the rising edge (boot_driver bench at tt).
   power_down no longer sets anything on the stage with .ic, and read 0.231 uA at tt with the clock
   stopped and running, most of it the pump logic's cells on VDDL (133 nA) and leakage of the
   switches and the pump's output devices on PVIN.

power_down without an operating point at the other corners
   With the keeper, power_down still found no operating point at ss_hot, ss_cold and ff_cold. At ss
   the disabled dead_time_driver alone fails gmin stepping: several stack nodes (ENX, LOX2, FSX,
   PGX, QP1 to QP3, LSX) sit between two off devices and are held only by leakage. Node sets for
   the disabled stage alone did not help, nor 1 Tohm from every node to ground. With 10 Gohm from
   every node (the converter benches' own setting) and 1e-10 S across the junctions, the operating
   point at ss_hot converges by dynamic gmin stepping and the transient runs. Both conductances
   draw from the supplies, so they can only raise the figure.

Low side released too late at the falling edge
   At the high side's turn-off the middle 3 V of SW's fall takes about 50 ps (60 V/ns at tt), and
   the old release path (SW detector, SWL, MPGR, PUG, MPU) took about 0.2 ns, so SW fell to -1.85 V
   and stayed below -0.3 V for 0.198 ns at tt and 0.324 ns at ss_hot. NG floated meanwhile and was
   pulled to -0.67 V by the low side's gate-drain capacitance. MPGR now ties PUG to SW as a common
   gate stage once TL is high, and a 1.8 pF cap_cmim from SW to PUG pulls PUG down with the edge
   itself, with MPU widened to 700 um and MPGU to 140 um so that PUG and the capacitor are lifted
   in time at the rising edge. The diode time fell to 0.098 ns at tt and 0.170 ns at ss_hot
   (dead_time_driver bench on commit 624a700), but SW's lowest point did not move (-1.67 to
   -2.06 V over the corners). A DC sweep of the ten low-side cells shows why: to carry 0.5 A in
   reverse at SW = -0.4 V their gates need about 1.0 V, which they would have to reach while SW is
   still near PVIN and the high side still conducts. The minimum comes about 40 ps into the edge,
   before any drive can act, so the high side's largest VDS (4.9 to 5.3 V) can only come down with
   a slower turn-off edge. PUG follows SW to about -1 V for a few tens of picoseconds, which
   forward-biases the drain junctions of MPGR and MPGF, and their layout needs a guard ring.
   Variants that were not kept: MPU at 900 um with 3.7 pF (0.076 ns at tt, but 0.46 ns of gate
   overlap at the rising edge), MPU at 900 um with 2.4 pF (drive ratio 0.535), MPDL held on by a
   capacitor from SW (NG's rise pulled its gate back on), and a faster TL fall (rising-edge diode
   time 0.170 ns at ss_hot).

Faster HS_ON fall (not kept)
   HS_ON is driven by a 4 um NMOS into about 32 um of the boot driver's gate, and at ss_hot 0.22 ns
   of the 0.62 ns release is spent before Q falls. With 12 um the release went to 0.599 ns at ss_hot
   and 0.483 ns at ss_cold, but the rising edge's diode time at ss_hot rose from 0.090 to 0.147 ns;
   with 8 um, 0.128 ns. With 8 um and the PMOS widened from 8 to 16 um the diode times at ss_hot
   were 0 ns, but both gates were on together for 0.22 ns at the rising edge (0.07 ns before) and
   the block bench found no operating point at tt and ff_cold. The driver was left at 4 and 8 um.

Release at the ss corners (attempt 3, not kept)
   With PWM held low the latch is reset by the blanking pulse, and at ss_hot the release splits
   into 0.15 ns from HS_ON to the release leg's inverter, 0.09 ns on to Q, 0.13 ns to the
   pull-down's gate and 0.25 ns for HG, most of it the Miller plateau while SW falls (a copy of the
   dead_time_driver bench at ss_hot with every node saved, on commit fe6828b). Q carries about 230 um of
   gate: the pull-down's driver, the request copies and the fallback NAND. Four changes were tried
   on that copy, each alone:

   .. code-block:: text

      Change                                              Release, ss_hot / tt   Rising edge at ss_hot
      latch reset, QN inverter and HS_ON driver doubled   0.591 / 0.433 ns       diode 0.174 ns
      pull-down's driver PMOS 100 to 140 um               0.607 ns               diode 0.157 ns
      Q's sink 1 to 2 um                                  0.511 ns               no switching at all
      fallback NAND fed from PB instead of Q              0.595 / 0.432 ns       gates overlap 0.257 ns
      as committed                                        0.622 / 0.452 ns       diode 0.090 ns, overlap 0.069 ns

   Every change that unloads or strengthens Q also brings the high side's turn-on forward, so the
   rising edge loses what the release gains. One node carries both the request and the release,
   and a 30% faster release at ss_hot needs them apart: a boot-domain latch set and reset by two
   short legs, each with its own chain to its final device. That is a redesign of the boot driver,
   left with the rest of the power stage's work, and hs_release stays pending.

Fallback window against the low side's turn-off
   The fallback must not turn the high side on before the low side is off. The dead_time_driver's
   low side falls through 1.5 V 1.1 ns after the request at tt, 0.77 ns at ff_cold and about
   1.55 ns at ss_hot, because MPDL's gate rises slowly on purpose (the boot PMOS must be off before
   SW moves). A fallback at 1.2 to 1.5 ns at every corner, started once the low side is seen off,
   therefore needs the low side off by about 1 ns at ss_hot first, which the present TLN stage
   cannot give. The timer and the pull-down's release set the rest of the 2.1 times spread between
   ss_hot and ff_cold. fallback_delay stays pending with the release above.

Efficiency below 65% (attempt 3, repaired stage)
   With the switches split into cells, the high side's own release path, the fallback timer and the
   low side released by the SW edge, steady_150 at tt and 1.2 V gives 61.8% (291.5 mW in for
   180.1 mW out, drift 0.22 mV, run by hand on the final netlist): filter 23.3 mW, high side
   18.2 mW and low side 12.6 mW in their channels, gate drive 28.6 mW, the rest of the drivers
   15.6 mW, boot supply 2.1 mW, decoupling 2.2 mW, body diodes 3.4 mW, controller 6.6 mW and pump
   0.2 mW (+0.46% against the input). Against attempt 2 the channels lost 58 mW and the drivers
   gained 5 mW. In the by-hand sign-off on commit e0490e3 ss_hot gave 64.8%, ff_cold 56.3% and
   ss_cold 71.3%, but none of these runs had settled (6.1, 2.4 and 16.6 mV of drift, and a filter
   loss from 13 to 29 mW against 23 mW at tt), because they start from values fitted at tt. The
   breakdown at ss_hot read high side 22.7, low side 14.8, gate drive 22.4, drivers 12.4, diodes
   4.4 and controller 5.6 mW; at ff_cold 26.2, 15.3, 35.5, 19.1, 3.0 and 7.7 mW. The switch widths
   were kept: in the stage bench at ss_hot the conduction and the gate drive are about equal
   (about 26 and 21 mW before the last driver changes), so the widths sit near their optimum
   there, and at tt the drive exceeds the conduction. The driver's own share (15.6 mW, about half
   of the gate drive) is the next target, with a narrower switch at tt's expense. 65% at tt is not
   met.

Efficiency at every corner (attempt 3, settled runs)
   With every corner started at its own steady cycle, steady_150 settles everywhere (drift at most
   1.1 mV) and its losses add up to the input within 0.3 to 0.8%. At 150 mA and 1.2 V (run U, the
   by-hand sign-off on the working tree of commit dc99704), in mW:

   .. code-block:: text

      Corner    Eff.    Filter  HS ch.  LS ch.  Gate drive  Drivers  Boot  Decoupling  Diodes  Controller
      tt        62.0%   22.1    18.4    12.8    28.6        15.5     2.1   2.0         3.7     6.6
      ss_hot    63.0%   19.9    23.2    14.9    22.4        12.4     1.7   2.0         4.6     5.6
      ss_cold   66.8%   20.7    13.2    10.4    22.3        12.5     1.6   2.3         3.0     4.5
      ff_cold   57.2%   24.4    25.3    17.4    36.0        19.1     2.7   3.3         1.2     7.7

   At 1.0 V the figures are 58.9, 60.1, 63.8 and 53.7%. The gate drive and the drivers' own share
   rise with the input voltage and the fast corner, so ff_cold at 3.6 V is the worst. Only ss_cold
   meets 65%. The next step is the driver's own charge at ff_cold, where the drivers take more
   than either switch's channel.

Saved operating point that the sign-off could not start from
   make guess after the low side's new release saved a point from make speed, but in the by-hand
   sign-off on commit e0490e3 steady_150 at tt and 1.2 V then found no operating point by gmin or
   source stepping, while every load step and the other steady runs converged. The point saved one
   change earlier converges for every 1.2 V converter deck at every corner (each deck's operating
   point and first nanosecond checked by hand), so it was kept until make guess, with the rail
   state, saved both points again (see "Regulating benches without an operating point").

The step handed to the loop
---------------------------

After a load step the pump catches the first droop, and the loop must then carry the step without
ringing against the pumps. Figures here come from load_rise and load_fall at tt and from loop_gain,
each run with ``signoff sim`` on the commit named.

Loop crossover below the plan's 6 MHz
   loop_gain with seven tones from 1.25 to 20 MHz, each a whole divisor of the clock, found the
   crossover at 4.44 MHz (93.2 degrees) at tt, where the compensator's block bench had predicted
   8.24 MHz. The power stage adds about 0.37 ohm in series (a fit to the seven tones; the switch
   channels alone are 0.25 ohm), which with the 0.314 ohm of the inductor damps the filter to a Q of
   about 0.45, so there is no resonant lift near 5 MHz, and the old compensator gave a gain of only
   0.5 to 0.7 there. R3 was halved to 3.05 kohm and C3 doubled to 1.74 pF, which moves the zero from
   4 to 2.1 MHz, keeps the pole at 30 MHz and leaves DC, the integrator and R2 alone. The crossover
   is now 9.35 MHz with 87.0 degrees at tt and 8.03 MHz with 86.2 degrees at ff_cold (loop_gain on
   commit 58256ed). The block bench's plant now has the 0.37 ohm and predicts 8.73 MHz. R2 raised
   by 1.75 (predicted 9.4 MHz, 76 degrees) was tried first, and loop_gain then found no operating
   point by any of ngspice's methods; a longer R2 alone fails the same way.

Feed-forward charge dumped into FB
   On the rising step at tt (phase 0) the sink turned on at 112 ns, FB jumped 57 mV and EAO fell
   from 1.22 to 0.86 V within 2 ns. A high-side pulse was lost and the output reached -54.7 mV.
   Each branch's switch sat on FB, and the sink branch's far node idled at VOUT_S with about 90 fC in
   the resistor's end capacitance, which every turn-on emptied into FB. Each resistor now sits on FB
   and its switch pins the far node, with a cap_cmim on that node. After the release the far node
   recharges through the resistor, so the branch current decays with about R2 times C1 (51 to 52 ns
   in the pump_feedforward bench) and C1 takes over R2's share without a step in EAO.

Pump held past its comparator
   The two-flop synchroniser and the minimum of two edges kept a pump on 20 to 22 ns after BELOW had
   cleared, 3.2 to 3.5 nC too much, which made the +11 and +18 mV crests after the rising step. Each
   pump now follows its comparator through the combinational path, and the comparator's hysteresis
   sets the release. The registers only arm the pumps, cap the on-time at 32 edges and hold the
   lockouts. When ABOVE dropped a held source pump, both enables fell and the next edge cleared the
   hold without counting it as a release, so the sink fired at once. Any activity, an enable seen at
   an edge or the synchronised comparator, now restarts the other pump's lockout of 8 cycles. The
   directed logic test fails 5 checks on the former logic.

Feed-forward branch strengths
   Tried in shortened copies of the load-step decks at tt (0.65 us): a 400 kohm source branch gave a
   second excursion of 0.71 of the first droop at phase 5 (the source fired twice more at the window
   edge), 200 kohm gave 0.77 with the sink firing on an 11 mV overshoot, and 267 kohm gave 0.385.
   The sink branch at 1.6 Mohm gave 0.60 at phase 5 with 13 sink pulses in 220 ns, and 400 kohm gave
   0.45. The source still fires two or three times at the window's edge in the first 45 ns while the
   loop catches up, but not on a later swing.

Every corner at its own steady cycle
   Every regulating run started from start values fitted at tt, so at ss_hot the output began
   about 30 mV above its setting, the pump logic armed only after eight cycles inside the window,
   and neither pump fired at the step. make starts now runs a 300 ns steady run for each corner,
   setting and load (20 and 200 mA) with the pump logic held in reset, reads the state at the
   last ten clock edges and writes benches/starts.sp, a straight line over the load for each corner
   and setting. A deck picks its line by vdd, and ss_hot from ss_cold by temperature, which a .param
   cannot read. The inductor current, the output capacitor, EAO, the integrator node, the ramp and
   its floor are therefore held by B sources that compare temper with 22.5 C and let go once time
   is above zero. In a small deck a B source saw temper as the corner's temperature and time as
   zero at the operating point. steady_150 then drifts 0.02 to 0.51 mV at every corner and both
   settings (commit 165f48b), and the rising step at ss_hot and the falling step at ff_cold show
   their pumps firing (90.9 and 44.6 ns).

   A B source on VOUT itself leaves the operating point without a solution even at tt, at any hold
   strength from 1e3 to 1e10 S, so VOUT keeps a .ic at the mean of the hot and cold values. At 1.0 V
   the operating point converges only with VOUT at the setting itself, 0.5 mV below its cycle
   average. At ff_cold, 1.0 V and 20 mA the fit's own run found no operating point from the fitted
   start, with every solver option and node set tried, and converged with the ramp or the
   amplifier's state at the old tt values. That row comes from an earlier 600 ns run, as the
   generated file says. The start still misses its settled output by about 1 mV at most corners and
   3.4 mV at ss_hot and 1.2 V, because an operating point has no capacitor current and the
   amplifier's slope at the clock edge is lost, so EAO runs about 4 mV high in the first nanosecond.

power_down at tt after the feed-forward's new topology
   With each feed-forward resistor on FB, power_down found no operating point at tt. Node sets on
   the two far nodes let the transient fallback find one, but the run then read 6.58 uA, mostly
   current flowing back into PVIN as the circuit went on settling. With FB given a node set too,
   dynamic gmin stepping converges and the figures are 0.614 uA at tt, 0.425 uA at the ss corners
   and 1.576 uA at ff_cold (run W2 of the README).

Current pump not ready after enable
-----------------------------------

The product wakes straight into full load, so a load step can come as soon as the output is within
2% of its setting after EN. Figures here come from the wake bench and from the pump's bench from
EN (``current_pump_wake_bench``), in runs Z1 to Z10 of the README. The replica described below
mends it; the regulating benches start from their operating point with it because the IP's nodes
at a rail are held there through that point (last note).

Gate capacitors charged by the 20 uA legs
   The pump's mirror gates sit on 94 pF (VBN) and 135 pF (VBP), which hold them while the drain
   switches swing the mirror drains. After EN only the 20 uA bias legs charge them, and VBP starts
   only once VBN is up. In the pump's bench from EN the source delivered 0.0003 mA and the sink
   0.01 mA 1 us after EN at tt, and nothing above 38 mA 2 us after EN at any corner, where the same
   pump enabled from its operating point gives 88 to 179 mA (run Z3). In the wake bench at tt (run
   Z1, step 1004 ns after EN) the pumps traded pulses through the whole 200 mA plateau: ripple
   44.3 mV and 3 enable pulses in its last 400 ns, against 25 mV and none.

   The fix (commit c72782a) is a replica of the two bias legs at 20 times (VBN) and 40 times (VBP)
   their current, into diodes 20 and 40 times wider, so that it sets the same gate voltages at the
   same current density. For the first 1.3 us (tt) to 2.2 us (ss_cold) after EN it is switched onto
   VBN and VBP. A timer (1.4 pF discharged by about 2 uA from a VBN mirror) ends it, and its three
   thresholds open the VBP switch first, the VBN switch next, and stop the replica's current last,
   so that neither gate is left on a replica node that is collapsing. The source and sink then
   delivered 95.5 to 98.5% of their current 1 us after EN at every corner (run Z3). In the wake
   bench at tt (run Z2) the step came 1014 ns after EN and gave 22.6 / 23.9 mV, recovery in 316 / 68
   ns, ripple 19.1 mV and no pump pulse in the last 400 ns of the plateau, and the clean-clone CI
   run (Z7) met every wake row at every corner: 17.0 to 40.3 mV, recovery within 317 ns, ripple 13.5
   to 19.0 mV and no pump pulse. The source fired once, for 17 ns, and the loop then carried the
   output about 16 mV above its setting, from which it decayed over the plateau.

First replica: legs switched in and out at their diodes
   The first cut switched a second leg and a second diode, 20 times wider, onto VBN and VBP and cut
   both off when the timer ran out. The timer's slow edge turned the current off before the diode,
   or the other way round, and VBN fell 47 mV at the handover, which the 20 uA leg took microseconds
   to make up (sink 131 mA at 2 us against 148 mA). Connecting a replica node through a switch
   leaves the gate at the replica's voltage whatever the order in which the switches open.

VBP switch too weak at ss_hot
   A PMOS switch with its well on PVIN, at 1.5 V on VBPF, lost so much to the body effect that VBP
   was still 49 mV above VBPF when it opened at ss_hot. With the well on VBP the drain diode
   forward-biased once the replica stopped and VBPF rose, which dragged VBP up (source current
   94 mA at 6 us). The switch sits in a well of its own on VBPF, 80 um wide.

Replica leakage in power-down
   In power-down the replica's 160 um PMOS, its switch on, leaked into VBN, and XMF3 mirrored that
   from PVIN: power_down at tt read 0.902 uA against 0.614 uA before. A PMOS gated by the inverted
   EN_H now cuts the replica's leg off in power-down (0.638 uA at tt, run Z4), and both switches in
   that leg are 40 um wide, since at 10 um their drop left the replica 6% short at ss_hot.

Wake trigger on the start-up's first pass
   The first wake deck stepped as soon as the output first came within 2%, which during start-up is
   the fast rise on its way to a 1.31 V overshoot, 400 ns after EN. The step now waits until the
   output has stayed within the band for 50 ns.

Regulating benches without an operating point
   In the clean-clone CI run of commit c72782a (run Z7) five regulating runs found no operating
   point: load_fall at tt and ff_cold at both phases, and steady_150 at ff_cold and 1.2 V. With the
   pump before the replica, the same 24 regulating decks of that run all converge, 22 of them
   without gmin stepping. With the replica, the direct solution from the saved point failed in
   most of them, and which ones then also failed gmin and source stepping changed with every variant
   tried: node sets or .ic on the replica's nine nodes (3 or 4 of 24 failed), pull-downs that hold
   the replica's nodes at their rails once it is off (3 of 24), the feed-forward's stale saved far
   nodes set to FB, itl1, gmin, rshunt and noopiter (3 to 10 of 24), and a saved point taken afresh
   from a converged run. Node sets alone were no cure even on the old pump: the 24 regulating decks
   of the clean-clone CI run of commit d9f15da, each started from node sets at its own converged
   point (from that run's logs), failed at ss_hot (2 of 24), while .ic at those same values
   converged in all 24 with or without the replica (run Z9). The failing searches end with singular
   matrices at internal nodes of the kit's OSDI resistors, whose models warn of voltages beyond
   their vmax, and with NaN node voltages.

   Commit c72782a's replica came back (the netlist is unchanged from that commit), and make guess
   now also writes benches/rail_state.sp (scripts/rail_state.py): every node of the IP within 2 mV
   of the same rail in both saved points, 202 nodes (the logic, the level shifters, the enables, the
   off switches and the replica's timer, done), which operating_point.sp holds there with .ic
   through the operating point. An .ic lets go as the transient begins. Of the 202 nodes, only
   boot_driver's GX (between two NMOS of a stack in the SW domain) sits off its rail in any of the
   24 points of that d9f15da run, by at most 2.3 mV. With the replica, the new saved points and the
   rail state, all 24 regulating decks of that d9f15da run find their operating point without gmin
   stepping (run Z9), against 19 of 24 with the replica and the old start, and so do the 24 of
   the clean-clone CI run of commit 5ff6b5b (run Z10). Generated from the points of both settings,
   the rail state leaves out what VSEL moves: a first cut taken from the 1.2 V point alone held
   VSEL_H high and the compensator's R3 at 1.2 V, and the 1.0 V point saved with it then sat at
   1.2 V.


Design review
=============

The plan was reviewed before any circuit was drawn up, by working concrete cases through it by hand
against the specification and its locked rows. A second reading of the plan added three more cases
(R12 to R14). Each row gives the failing case, how serious it is, what the design does about it and
which test or run covers it. "Here" means the test or run exists in this delivery; "to come" means it
waits for a part that is not built yet, and the part stands in signoff/pending.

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

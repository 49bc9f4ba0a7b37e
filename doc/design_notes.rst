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

Window comparator budget (open)
   The comparator draws 174 uA against 150 uA, its rise delay at 10 mV overdrive is 2.60 ns against
   2.5 ns (3.05 ns at ss_hot), and its offset is 1.4 mV sigma against about 1 mV. Each attempt traded
   one of the three for another.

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

* start of a regulating converter bench, just before a clock edge of a steady cycle

* The run starts as a steady cycle does at its clock edge, which comes at once: the low side is on
* and carries the inductor current, the PWM latch is reset and the ramp sits at its top. The output
* capacitor, the error amplifier's output and its integrating capacitor (node r2 of the compensator)
* are set to their steady values there. VOUT itself is held at the setting, so that the amplifier's
* inputs agree and the operating point converges, and out_esr holds the capacitor's own voltage.
.param clock_delay=0
.param setting={vsel > 0.5 ? 1.2 : 1.0}

* steady values at the clock edge, measured at tt with the repaired NMOS stage (1.2 us runs at 20
* and 200 mA and 1.2 V, and one at 150 mA and 1.0 V, averaged over their last 20 edges) and fitted
* over the load
.param il_start={(vsel > 0.5 ? 51.8m : 12.9m) + 1.149*iout_start}
.param cap_start={setting + (vsel > 0.5 ? 4.65m : 4.4m)}
.param eao_start={(vsel > 0.5 ? 1.1929 : 1.1370) + 0.2117*iout_start}
* At 3.6 V and 200 mA the operating point fails with EAO 5 mV below the integrator, and converges
* with it 15 mV below. The other converter starts keep 5 mV.
.param eao_edge={vdd > 3.45 && iout_start > 0.175 ? -15m : -5m}
.param floor_start=0.862
.param ramp_start={floor_start + 0.242*vdd}

.ic v(VOUT)={setting} v(out_esr)={cap_start}
+ v(xdut.xcontroller.eao)={eao_start + eao_edge} v(xdut.xcontroller.xcompensator.r2)={eao_start}
+ v(xdut.xcontroller.ramp)={ramp_start} v(xdut.xcontroller.xramp.floor)={floor_start}

* The driver's start flag keeps the low side off until the first high-side pulse, so it is held set,
* with NG high. Left to itself, the operating point would have to find the low side's on state
* through SW, and it often fails to.
.ic v(xdut.xdriver.flag)={vdd} v(xdut.ng)={vdd}

* With the clock at a level the operating point has the clock monitor timed out, so its timer is
* set to the value a running clock keeps it near.
.ic v(xdut.xcontroller.xclock_monitor.timer)=0

* ngspice often fails to find this operating point from its own zero start, so it starts from a
* saved one for each setting (make guess writes them). The power stage's logic is held at its state
* at the clock edge.
.if (vsel > 0.5)
.include guess.sp
.include monitor_guess.sp
.else
.include guess_1v0.sp
.endif
.include stage_guess.sp

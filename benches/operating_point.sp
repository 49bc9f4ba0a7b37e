* start of a regulating converter bench, just before a clock edge of a steady cycle

* The run starts as a steady cycle does at its clock edge, which comes at once: the low side is on
* and carries the inductor current, the PWM latch is reset and the ramp sits at its top. The output
* capacitor, the error amplifier's output, its integrating capacitor (node r2 of the compensator)
* and the ramp with its floor start at their steady values at that edge, and VOUT at the setting,
* so that the amplifier's inputs agree and the operating point converges. out_esr holds the
* capacitor's own voltage.
.param clock_delay=0
.param setting={vsel > 0.5 ? 1.2 : 1.0}

* steady values of each corner and setting, fitted over the load (make starts writes them)
.include starts.sp
.param ramp_cold={floor_cold + ramp_per_volt_cold*vdd} ramp_hot={floor_hot + ramp_per_volt_hot*vdd}

* The slow corners differ only in temperature, so each node is held by a B source that reads it
* (temper) and lets go once the run has begun, in place of .ic. 1 MS keeps each node within 1 uV
* of its value against the 0.5 A that the ESR passes between VOUT and out_esr.
.param hold=1e6
Bhold_cap out_esr 0 I=(time > 0) ? 0 : {hold}*(v(out_esr) - (temper > {start_split} ? {cap_hot} : {cap_cold}))
Bhold_eao xdut.xcontroller.eao 0
+ I=(time > 0) ? 0 : {hold}*(v(xdut.xcontroller.eao) - (temper > {start_split} ? {eao_hot} : {eao_cold}))
Bhold_r2 xdut.xcontroller.xcompensator.r2 0
+ I=(time > 0) ? 0 : {hold}*(v(xdut.xcontroller.xcompensator.r2) - (temper > {start_split} ? {r2_hot} : {r2_cold}))
Bhold_ramp xdut.xcontroller.ramp 0
+ I=(time > 0) ? 0 : {hold}*(v(xdut.xcontroller.ramp) - (temper > {start_split} ? {ramp_hot} : {ramp_cold}))
Bhold_floor xdut.xcontroller.xramp.floor 0
+ I=(time > 0) ? 0 : {hold}*(v(xdut.xcontroller.xramp.floor) - (temper > {start_split} ? {floor_hot} : {floor_cold}))

* ngspice starts its search for the operating point from a .ic value, but from nothing that a B
* source holds, so the held nodes also get node sets (the values above start_split).
.nodeset v(out_esr)={cap_hot} v(xdut.xcontroller.eao)={eao_hot} v(xdut.xcontroller.xcompensator.r2)={r2_hot}
+ v(xdut.xcontroller.ramp)={ramp_hot} v(xdut.xcontroller.xramp.floor)={floor_hot}

* VOUT keeps a .ic, because held by a B source it leaves the operating point without a solution
* even at tt. It starts at the setting, within 1.4 mV of its cycle average at every corner: at the
* cycle average the operating point failed at 1.0 V at tt, and at ss_cold at 1.2 V and 200 mA with
* the mean of the slow corners' averages.
.ic v(VOUT)={setting}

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

* Every node of the IP that sits at the same rail in both saved points (the logic, the enables, the
* switches that are off and the current pump's start-up timer, done) is held there through the
* operating point, so that the search keeps the logic in its clock-edge state. With node sets alone
* it failed at some corners; make guess writes them too.
.include rail_state.sp

peak-window wake into full load: EN at 100 ns, 20 to 200 mA once the output stays within 2%, and back 700 ns later
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=0 en_at=100n clock_delay=10n
.include board.sp
.param agnd_wire=1
.include solver.sp

* from rest, with the current pump's bias in its power-down state
.ic v(VOUT)=0
.include stage_off.sp

* load: 60 ohm (20 mA at 1.2 V) and a 180 mA step with 10 ns edges
* Each timing node below is a bench capacitor charged by a bench current. stay counts 50 ns while
* the output is within 2% of its setting and empties whenever it leaves, so that the start-up's
* first pass through the band on its way to an overshoot does not count. arm latches once stay is
* full. At the next tick, 3 ns after a rising clock edge, rise ramps the step up over 10 ns, and
* dwell times 695 ns from there, so that the step back starts at the tick 700 ns after the first.
* done ends the run 720 ns after the step back, of which the figures take 700 ns.
.param setting={vsel > 0.5 ? 1.2 : 1.0} band=0.02 step=180m
Rload VOUT load_return 60
Bstep VOUT load_return I={step}*(min(v(rise), 1) - min(v(fall), 1))
Vtick tick 0 pulse(0 1 {clock_delay + 3n} 100p 100p 1n 10n)
Cstay stay 0 1p
Bstay 0 stay I=(abs(v(VOUT) - {setting}) < {band*setting}) ? ((v(stay) < 1) ? {1p/50n} : 0) : ((v(stay) > 0) ? -1m : 0)
Carm arm 0 1p
Barm 0 arm I=(v(stay) > 0.999 && v(arm) < 1) ? 1m : 0
Cgo go 0 1p
Bgo 0 go I=(v(arm) > 0.5 && v(tick) > 0.5 && v(go) < 1) ? 1m : 0
Crise rise 0 1p
Brise 0 rise I=(v(go) > 0.5 && v(rise) < 1) ? 0.1m : 0
Cdwell dwell 0 1n
Bdwell 0 dwell I=(v(go) > 0.5 && v(dwell) < 1) ? {1n/695n} : 0
Cback back 0 1p
Bback 0 back I=(v(dwell) > 0.999 && v(tick) > 0.5 && v(back) < 1) ? 1m : 0
Cfall fall 0 1p
Bfall 0 fall I=(v(back) > 0.5 && v(fall) < 1) ? 0.1m : 0
Cdone done 0 1n
Bdone 0 done I=(v(back) > 0.5 && v(done) < 1) ? {1n/720n} : 0
.ic v(stay)=0 v(arm)=0 v(go)=0 v(rise)=0 v(dwell)=0 v(back)=0 v(fall)=0 v(done)=0

* The run stops once done is set, which the stop condition can only read if done is saved; 4 us
* is beyond the slowest start and both steps.
.control
save v(done)
stop when v(done) > 0.999
.endc
.tran 50p 4u
.include record.sp

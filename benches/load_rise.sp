peak-window load step from 20 to 200 mA in 10 ns at 0.25 us, 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n phase_ns=0
.param iout_start=20m iout_step=200m
.include step.sp

peak-window steady state at 150 mA, either setting, 0.35 us with the last 10 cycles measured
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=150m iout_start=150m
.include steady.sp
.tran 50p 0.35u
.include record.sp

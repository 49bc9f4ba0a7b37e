peak-window VSEL change under 100 mA: 1.2 V to 1.0 V at 0.3 us, back to 1.2 V at 1.3 us
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=100m iout_start=100m
.include steady.sp
.param vsel_at=0.3u vsel_back=1.3u
.tran 50p 2.3u
.include record.sp

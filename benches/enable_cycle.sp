peak-window EN cycle under 200 mA: EN low at 0.3 us for 1 us, 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=200m iout_start=200m
.include steady.sp
.param en_off_at=0.3u en_on_at=1.3u
.tran 50p 2.3u
.include record.sp

peak-window clock pause under 150 mA: CLK held low for 200 ns from 0.3 us, 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=150m iout_start=150m
.include steady.sp
* 30 cycles from the edge at 0, so the edges from 0.3 us to 0.49 us are missing
.param clock_cycles=30 clock_resume=0.5u
.tran 50p 1.3u
.include record.sp

peak-window operating point of steady_150 at the 1.0 V setting, for make guess
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=0 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=150m iout_start=150m
.include steady.sp
.tran 50p 1n
.control
run
.endc
.end

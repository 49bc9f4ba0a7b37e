peak-window run cost: 200 ns of steady_150 at the 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n
.param iout=150m iout_start=150m
.include steady.sp
.tran 50p 200n
.control
save v(VOUT)
run
rusage trantime tranpoints traniter
let simulated_ns = 1e9 * time[length(time) - 1]
print simulated_ns
.endc

* load step shared by load_rise and load_fall
* The first clock edge sits at the start of the run, where the operating point is set, so the step
* moves against the clock instead: it comes phase_ns after a clock edge.
.include board.sp
.include operating_point.sp
.include solver.sp
.param step_at={0.25u + phase_ns*1n}
Iload VOUT load_return pwl(0 {iout_start} {step_at} {iout_start} {step_at + 10n} {iout_step})
.tran 50p 1.25u
.include record.sp

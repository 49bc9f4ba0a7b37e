* regulating run shared by steady_150, steady_200, loop_gain and speed
.include board.sp
.include operating_point.sp
.include solver.sp
Iload VOUT load_return {iout}

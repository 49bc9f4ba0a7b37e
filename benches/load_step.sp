peak-window load step, 20 to 200 mA at 1.0 us and back at 2.2 us, 1.2 V setting
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=0 en_start=1 en_at=1n phase=0
.param clock_delay={10n-phase} vout_start=1.2 iout_start=20m
.param eao_start={vsel > 0.5 ? 1.15 : 1.08}
.include board.sp
.include operating_point.sp
Iload VOUT 0 pwl(0 20m 1u 20m 1.01u 200m 2.2u 200m 2.21u 20m)
* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here.
.option method=gear reltol=1e-4 rshunt=1e10 itl4=50
.tran 50p 3.4u
.control
save v(VOUT) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng)
run
linearize v(VOUT) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng)
let vout = v(VOUT)
let v_pvin = v(PVIN)
let v_pgnd = v(PGND)
let v_sw = v(SW)
let v_pg = v(xdut.pg)
let v_ng = v(xdut.ng)
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout v_pvin v_pgnd v_sw v_pg v_ng
.endc

peak-window loop gain at 150 mA, 1.2 V setting, from three tones injected in series with VOUT_S
.include models.sp
.include ../ip/pump_control_cosim.sp
.include ../ip/peak_window.sp
.param vdd=3.3 vddl=1.2 vsel=1 clock_on=1 inject=4m en_start=1 en_at=1n clock_delay=10n
.param iout_start=150m vout_start=1.2
.param eao_start={vsel > 0.5 ? 1.15 : 1.08}
.include board.sp
.include operating_point.sp
Iload VOUT 0 150m
* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here.
.option method=gear reltol=1e-4 rshunt=1e10 itl4=50
.tran 50p 0.94u
.control
save v(VOUT_S) v(VSENSE) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng)
run
linearize v(VOUT_S) v(VSENSE) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng)
let vout_s = v(VOUT_S)
let vsense = v(VSENSE)
let v_pvin = v(PVIN)
let v_pgnd = v(PGND)
let v_sw = v(SW)
let v_pg = v(xdut.pg)
let v_ng = v(xdut.ng)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt vout_s vsense v_pvin v_pgnd v_sw v_pg v_ng
.endc

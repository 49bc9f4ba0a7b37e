* steady-state run shared by steady_150, steady_200 and quiescent: settles for 0.5 us, then 50 cycles
.include board.sp
.include operating_point.sp
Iload VOUT load_return {iout}
Vload_meter load_return 0 0
* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here.
.option method=gear reltol=1e-4 rshunt=1e10 itl4=50
.tran 50p 1.0u
.control
save v(VOUT) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng) v(AVIN) v(VDDL) vpvin_meter#branch vavin_meter#branch vvddl_meter#branch v(xdut.src_en_h) v(xdut.snk_en_h) vload_meter#branch
run
linearize v(VOUT) v(PVIN) v(PGND) v(SW) v(xdut.pg) v(xdut.ng) v(AVIN) v(VDDL) i(Vpvin_meter) i(Vavin_meter) i(Vvddl_meter) v(xdut.src_en_h) v(xdut.snk_en_h) i(Vload_meter)
let vout = v(VOUT)
let iload = i(Vload_meter)
let v_pvin = v(PVIN) - v(PGND)
let i_pvin = i(Vpvin_meter)
let v_avin = v(AVIN)
let i_avin = i(Vavin_meter)
let v_vddl = v(VDDL)
let i_vddl = i(Vvddl_meter)
let v_pgnd = v(PGND)
let v_sw = v(SW)
let v_pg = v(xdut.pg)
let v_ng = v(xdut.ng)
let src_en = v(xdut.src_en_h)
let snk_en = v(xdut.snk_en_h)
set wr_singlescale
set wr_vecnames
wrdata steady.txt vout iload v_pvin i_pvin v_avin i_avin v_vddl i_vddl v_pgnd v_sw v_pg v_ng src_en snk_en
.endc

* start-up run shared by startup and startup_prebias: EN at 100 ns, 20 mA load
.include board.sp
.ic v(VOUT)={vout_start}
Iload VOUT 0 20m
* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here.
.option method=gear reltol=1e-4 rshunt=1e10 itl4=50
.tran 50p 2.4u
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
wrdata startup.txt vout v_pvin v_pgnd v_sw v_pg v_ng
.endc

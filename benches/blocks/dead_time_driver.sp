* dead_time_driver bench: driver, switches, filter and 150 mA load, open-loop PWM near 38 % duty
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/dead_time_driver.sp
.include ../../ip/power_switches.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* board capacitor and three bondwires on each rail, AVIN through 2 nH
VIN board 0 {vdd}
CBRD board bgnd 1u
VBGND bgnd 0 0
LPV board pvx 0.1n
RPV pvx PVIN 5m
CPADV pvx 0 1p
LPG bgnd pgx 0.1n
RPG pgx PGND 5m
CPADG pgx 0 1p
LAV board avx 2n
RAV avx AVIN 0.1

* The run starts 1.2 ns into a high-side pulse, with the clock still high and
* PWM low at t = 0. Clock edges are at 5.2 ns + k x 10 ns.
VCLK clks 0 pulse({vdd} 0 0.2n 100p 100p 4.9n 10n)
RCLK clks CLK_H 100
* PWM rises later at low input so that the on-time follows 1.28 V / vdd, as the loop would set it
.param tpwm={0.85n + 12.8n/vdd - 12.8n/3.3}
VPWM pwms 0 pulse(0 {vdd} {tpwm} 100p 100p {5.5n - tpwm} 10n)
RPWM pwms PWM 100
VEN ens 0 {vdd}
REN ens EN 100
RBOK ens BOK 100
RCOK ens COK 100

XDRV CLK_H PWM EN BOK COK SW PG NG AVIN 0 PVIN PGND dead_time_driver
XPS PG NG SW PVIN PGND power_switches

* filter and 150 mA load
* VSTART takes up the DC difference between SW and VOUT at the operating
* point, and ISTART carries the load there, so that the run starts with about
* 1.2 V out and no inductor current, as it is 1.2 ns into the high-side pulse.
* Both step to zero in 1 ps, which moves the inductor current by under 1 mA.
LF SW lx 10n
VSTART lx ly pwl(0 {vdd-1.2} 1p 0)
RF ly VOUT 0.314
CO VOUT co 100n
RESR co 0 10m
ILOAD VOUT 0 0.15
ISTART 0 VOUT pwl(0 0.15 1p 0)

.control
save v(SW) v(PVIN) v(PGND) v(PG) v(NG) v(VOUT) i(LF)
tran 10p 36n

* figures over the last two cycles
let vsw = v(SW) - v(PGND)
let below = vsw lt -0.3
let above = v(SW) gt (v(PVIN) + 0.3)
let high = vsw gt 0.5*(v(PVIN) - v(PGND))
meas tran tbelow integ below from=15.2n to=35.2n
meas tran tabove integ above from=15.2n to=35.2n
meas tran thigh integ high from=15.2n to=35.2n
let diode_rise_ns = tabove/2/1e-9
let diode_fall_ns = tbelow/2/1e-9
let duty_pct = thigh/20e-9*100
print diode_rise_ns diode_fall_ns duty_pct

let vgs_hs = v(PVIN) - v(PG)
let vds_hs = v(PVIN) - v(SW)
let vgs_ls = v(NG) - v(PGND)
meas tran vgs_hs_max max vgs_hs from=5.2n to=35.2n
meas tran vds_hs_max max vds_hs from=5.2n to=35.2n
meas tran vgs_ls_max max vgs_ls from=5.2n to=35.2n
meas tran vds_ls_max max vsw from=5.2n to=35.2n
meas tran vout_avg avg v(VOUT) from=15.2n to=35.2n
meas tran il_max max i(LF) from=15.2n to=35.2n
meas tran il_min min i(LF) from=15.2n to=35.2n
meas tran pvin_max max v(PVIN) from=15.2n to=35.2n
meas tran pvin_min min v(PVIN) from=15.2n to=35.2n
let vgs_hs_max_v = vgs_hs_max
let vds_hs_max_v = vds_hs_max
let vgs_ls_max_v = vgs_ls_max
let vds_ls_max_v = vds_ls_max
let vout_v = vout_avg
let il_peak_ma = il_max*1000
let il_valley_ma = il_min*1000
let pvin_pp_mv = (pvin_max - pvin_min)*1000
print vgs_hs_max_v vds_hs_max_v vgs_ls_max_v vds_ls_max_v
print vout_v il_peak_ma il_valley_ma pvin_pp_mv
.endc
.end

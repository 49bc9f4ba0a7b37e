* dead_time_driver bench: driver, boot_driver, switches, filter and 150 mA load, open-loop PWM near 38 % duty
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../ip/dead_time_driver.sp
.include ../../ip/boot_driver.sp
.include ../../ip/power_switches.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* dead_time_driver 61 devices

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

* PWM ends each pulse a fixed time after SW rose (1 V/ns on RAMP), so the on-time, and with it
* the valley and peak currents, stays near 1.2 V / vdd. toff is the time from PWM to the fall
* of SW, 0.9 ns at tt. RAMP is cleared as SW falls, and a PWM that fell while the clock was still
* high let the latch set a second pulse in the same period, so at 3.6 V the pulse ends later.
.param toff={vdd > 3.45 ? 0.3 : 0.9}
.param pwm_on=1
BRAMP 0 ramp I = 1e-3*0.5*(1 + tanh((V(SW) - V(PGND) - 0.5*vdd)/0.1)) - 0.05*V(ramp)*0.5*(1 - tanh((V(SW) - V(PGND) - 0.5*vdd)/0.1))
CRAMP ramp 0 1p
BPWM pwms 0 V = {vdd*pwm_on}*0.5*(1 + tanh((V(ramp) - (12.0/{vdd} - toff))/0.05))
.ic v(ramp)=1.2
RPWM pwms PWM 100
VEN ens 0 {vdd}
REN ens EN 100
RRDY ens READY 100

* the driver's AVIN current has its own ammeter
VIAV AVIN AVDRV 0
XDRV CLK_H PWM EN READY SW HS_ON LS_ON NG AVDRV 0 PVIN PGND dead_time_driver
XBOOT HS_ON LS_ON SW BOOT HG AVIN 0 PVIN PGND boot_driver
XPS HG NG SW BOOT PVIN PGND power_switches

* filter and 150 mA load
* VSTART takes up the DC difference between SW and VOUT at the operating
* point, and ISTART carries all but 70 mA of the load there, so that the run starts with
* about 1.2 V out and the inductor current of 1.2 ns into a high-side pulse. Both step to
* zero in 1 ps. The boot capacitor has no DC path, so its voltage is set.
.ic v(BOOT)={2*vdd - 0.3}

* The plain operating point did not converge, and gmin stepping failed in the isolbox's well diode
* at one corner or another whenever the driver's sizes changed. The guess is the high-side pulse
* that the run begins in, and Newton gets more iterations before it falls back to stepping.
.nodeset v(SW)={vdd} v(HG)={2*vdd - 0.3} v(NG)=0 v(xdrv.pug)={vdd} v(xdrv.tl)=0 v(xdrv.tln)={vdd}
.option itl1=1000 gmin=1e-11
LF SW lx 10n
VSTART lx ly pwl(0 {vdd-1.2} 1p 0)
RF ly VOUT 0.314
CO VOUT co 100n
RESR co 0 10m
ILOAD VOUT 0 0.15
ISTART 0 VOUT pwl(0 0.08 1p 0)

.control
save v(SW) v(PVIN) v(PGND) v(HG) v(BOOT) v(NG) v(VOUT) i(LF) i(VIAV) v(HS_ON) v(LS_ON) v(xdrv.lsn)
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
meas tran sw_low min vsw from=15.2n to=35.2n
let sw_min_v = sw_low

* both switches' gates above 0.7 V at once
let both_on = ((v(NG) - v(PGND)) gt 0.7)*((v(HG) - v(SW)) gt 0.7)
meas tran tboth integ both_on from=15.2n to=35.2n
let overlap_ns = tboth/2/1e-9
let duty_pct = thigh/20e-9*100
print diode_rise_ns diode_fall_ns sw_min_v overlap_ns duty_pct

* driver supply from AVIN
meas tran iavin avg i(VIAV) from=15.2n to=35.2n
let driver_avin_ua = iavin*1e6
print driver_avin_ua

* LS_ON and NG after the low-side request ends (LSN rising)
meas tran t_req when v(xdrv.lsn)=1.65 rise=2
meas tran t_lson when v(LS_ON)=1.65 fall=2
meas tran t_ng when v(NG)=1.65 fall=2
let lson_delay_ns = (t_lson - t_req)/1e-9
let ng_delay_ns = (t_ng - t_req)/1e-9
print lson_delay_ns ng_delay_ns

let vgs_hs = v(HG) - v(SW)
let vds_hs = v(PVIN) - v(SW)
let vgs_ls = v(NG) - v(PGND)
let vboot = v(BOOT) - v(PGND)
meas tran vgs_hs_max max vgs_hs from=5.2n to=35.2n
meas tran vds_hs_max max vds_hs from=5.2n to=35.2n
meas tran vgs_ls_max max vgs_ls from=5.2n to=35.2n
meas tran vds_ls_max max vsw from=5.2n to=35.2n
meas tran boot_max max vboot from=5.2n to=35.2n
meas tran vout_avg avg v(VOUT) from=15.2n to=35.2n
meas tran il_max max i(LF) from=15.2n to=35.2n
meas tran il_min min i(LF) from=15.2n to=35.2n
meas tran pvin_max max v(PVIN) from=15.2n to=35.2n
meas tran pvin_min min v(PVIN) from=15.2n to=35.2n
let vgs_hs_max_v = vgs_hs_max
let vds_hs_max_v = vds_hs_max
let vgs_ls_max_v = vgs_ls_max
let vds_ls_max_v = vds_ls_max
let boot_max_v = boot_max
let vout_v = vout_avg
let il_peak_ma = il_max*1000
let il_valley_ma = il_min*1000
let pvin_pp_mv = (pvin_max - pvin_min)*1000
print vgs_hs_max_v vds_hs_max_v vgs_ls_max_v vds_ls_max_v boot_max_v
print vout_v il_peak_ma il_valley_ma pvin_pp_mv

* PWM held low: the blanking alone resets the latch, at the maximum duty
alterparam pwm_on=0
reset
save v(SW) v(PGND) v(HG) v(BOOT) v(NG) v(HS_ON)
tran 10p 26n
let hg_sw_held = v(HG) - v(SW)
let boot_sw_held = v(BOOT) - v(SW)
let ls_held = (v(NG) - v(PGND)) gt 1.65
meas tran held_from when v(HS_ON)=1.65 fall=2
meas tran held_to when hg_sw_held=0.7 fall=1 td=15.2n
meas tran held_boot min boot_sw_held from=15.2n to=25.2n
meas tran held_ls integ ls_held from=15.2n to=25.2n
let hs_release_ns = (held_to - held_from)/1e-9
let boot_sw_min_held_v = held_boot
let ls_on_held_ns = held_ls/1e-9
print hs_release_ns boot_sw_min_held_v ls_on_held_ns
.endc
.end

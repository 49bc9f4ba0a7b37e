* power_switches bench: on-resistance, gate charge and drive charge in the 150 mA switching run
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../ip/dead_time_driver.sp
.include ../../ip/boot_driver.sp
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

* PWM ends each pulse a fixed time after SW rose (1 V/ns on RAMP), so the on-time, and with it
* the valley and peak currents, stays near 1.2 V / vdd. toff is the time from PWM to the fall
* of SW, 2.0 ns at tt. It is about 2.6 ns at ss_hot, where the 2.0 ns setting runs near 45 %
* duty with a valley of only -45 mA.
.param toff=2.0
BRAMP 0 ramp I = 1e-3*0.5*(1 + tanh((V(SW) - V(PGND) - 0.5*vdd)/0.1)) - 0.05*V(ramp)*0.5*(1 - tanh((V(SW) - V(PGND) - 0.5*vdd)/0.1))
CRAMP ramp 0 1p
BPWM pwms 0 V = {vdd}*0.5*(1 + tanh((V(ramp) - (12.0/{vdd} - toff))/0.05))
.ic v(ramp)=1.2
RPWM pwms PWM 100
VEN ens 0 {vdd}
REN ens EN 100
RRDY ens READY 100

* drive supplies and gates through ammeters
* Both drivers take PVIN and AVIN through their own ammeters, so the boot rail's refill is
* counted in the boot_driver's PVIN charge.
VIDPV PVIN PVDRV 0
VIDAV AVIN AVDRV 0
VIBPV PVIN PVBOOT 0
VIBAV AVIN AVBOOT 0
XDRV CLK_H PWM EN READY SW HS_ON LS_ON NGD AVDRV 0 PVDRV PGND dead_time_driver
XBOOT HS_ON LS_ON SW BOOT HGD AVBOOT 0 PVBOOT PGND boot_driver
VIHG HGD HG 0
VING NGD NG 0
XPS HG NG SW BOOT PVIN PGND power_switches

* filter and 150 mA load
* VSTART takes up the DC difference between SW and VOUT at the operating
* point, and ISTART carries all but 70 mA of the load there, so that the run starts with
* about 1.2 V out and the inductor current of 1.2 ns into a high-side pulse. Both step to
* zero in 1 ps. The boot capacitor has no DC path, so its voltage is set.
.ic v(BOOT)={2*vdd - 0.3}
LF SW lx 10n
VSTART lx ly pwl(0 {vdd-1.2} 1p 0)
RF ly VOUT 0.314
CO VOUT co 100n
RESR co 0 10m
ILOAD VOUT 0 0.15
ISTART 0 VOUT pwl(0 0.08 1p 0)

.control
save v(SW) v(PVIN) v(PGND) v(AVIN) i(LF) i(VIDPV) i(VIDAV) i(VIBPV) i(VIBAV) i(VIHG) i(VING)
tran 10p 36n

* on-resistance where the inductor carries 150 mA
let vdshs = v(PVIN) - v(SW)
let vdsls = v(PGND) - v(SW)
let il = i(LF)
meas tran vds_hs find vdshs when il=0.15 rise=2
meas tran vds_ls find vdsls when il=0.15 fall=2
let ron_hs_mohm = vds_hs/0.15*1000
let ron_ls_mohm = vds_ls/0.15*1000
print ron_hs_mohm ron_ls_mohm

* charges over two cycles
* Each gate is charged and discharged once a cycle, so half its integrated |current| is its
* gate charge. The drivers' own charge is what both draw from PVIN and AVIN less those two.
let ihg = abs(i(VIHG))
let ing = abs(i(VING))
meas tran qhg integ ihg from=15.2n to=35.2n
meas tran qng integ ing from=15.2n to=35.2n
meas tran qdpv integ i(VIDPV) from=15.2n to=35.2n
meas tran qdav integ i(VIDAV) from=15.2n to=35.2n
meas tran qbpv integ i(VIBPV) from=15.2n to=35.2n
meas tran qbav integ i(VIBAV) from=15.2n to=35.2n
meas tran vpin avg v(PVIN) from=15.2n to=35.2n
meas tran vavin avg v(AVIN) from=15.2n to=35.2n
let qg_hs_nc = qhg/4/1e-9
let qg_ls_nc = qng/4/1e-9
let qpvin_nc = (qdpv + qbpv)/2/1e-9
let qavin_nc = (qdav + qbav)/2/1e-9
let qdrv_own_nc = qpvin_nc + qavin_nc - qg_hs_nc - qg_ls_nc
let drive_ratio = qdrv_own_nc/(qg_hs_nc + qg_ls_nc)
let drive_mw = (qpvin_nc*vpin + qavin_nc*vavin)*1e-9*100e6*1000
let driver_avin_ua = qdav/2*100e6*1e6
print qg_hs_nc qg_ls_nc qpvin_nc qavin_nc qdrv_own_nc drive_ratio drive_mw driver_avin_ua

* switch loss at 150 mA, 1.2 V out: conduction with the 10 nH ripple, plus drive
let duty = 1.2/vpin
let ripple_a = (vpin - 1.2)*duty
let irms2 = 0.15*0.15 + ripple_a*ripple_a/12
let switch_loss_mw = irms2*(ron_hs_mohm*duty + ron_ls_mohm*(1 - duty)) + drive_mw
print switch_loss_mw
.endc
.end

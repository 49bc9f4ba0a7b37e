* power_switches bench: on-resistance, gate charge and drive power in the 150 mA switching run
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

* The driver gets its own ammeters on PVIN and AVIN, and the gate currents are
* probed between the final stages and the switches.
VIDRV PVIN PVDRV 0
VIAV AVIN AVDRV 0
XDRV CLK_H PWM EN BOK COK SW PGD NGD AVDRV 0 PVDRV PGND dead_time_driver
VIPG PGD PG 0
VING NGD NG 0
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
save v(SW) v(PVIN) v(PGND) v(AVIN) i(LF) i(VIDRV) i(VIAV) i(VIPG) i(VING)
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

* gate charge over two cycles
let ipg = abs(i(VIPG))
let ing = abs(i(VING))
meas tran qpg integ ipg from=15.2n to=35.2n
meas tran qng integ ing from=15.2n to=35.2n
meas tran qdrv integ i(VIDRV) from=15.2n to=35.2n
meas tran qav integ i(VIAV) from=15.2n to=35.2n
meas tran vpin avg v(PVIN) from=15.2n to=35.2n
meas tran vavin avg v(AVIN) from=15.2n to=35.2n
let qg_gate_hs_nc = qpg/4/1e-9
let qg_gate_ls_nc = qng/4/1e-9
let qdrv_nc = qdrv/2/1e-9
let qav_nc = qav/2/1e-9
* The final stages and tapers share one PVIN pin, so the taper's charge is
* shared between the two sides in proportion to their gate charge.
let qg_hs_nc = qg_gate_hs_nc*qdrv_nc/(qg_gate_hs_nc + qg_gate_ls_nc)
let qg_ls_nc = qg_gate_ls_nc*qdrv_nc/(qg_gate_hs_nc + qg_gate_ls_nc)
let drive_mw = (qdrv_nc*vpin + qav_nc*vavin)*1e-9*100e6*1000
let driver_avin_ua = qav_nc*1e-9*100e6*1e6
print qg_gate_hs_nc qg_gate_ls_nc qg_hs_nc qg_ls_nc drive_mw driver_avin_ua

* switch loss at 150 mA, 1.2 V out: conduction with the 10 nH ripple, plus drive
let duty = 1.2/vpin
let ripple_a = (vpin - 1.2)*duty
let irms2 = 0.15*0.15 + ripple_a*ripple_a/12
let switch_loss_mw = irms2*(ron_hs_mohm*duty + ron_ls_mohm*(1 - duty)) + drive_mw
print switch_loss_mw
.endc
.end

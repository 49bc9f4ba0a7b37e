* power_switches bench: measured loss of the switches and both drivers at the converter's own peak and valley currents
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../ip/dead_time_driver.sp
.include ../../ip/boot_driver.sp
.include ../../ip/power_switches.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* target currents
* 150 mA out at 1.2 V, with the 10 nH ripple of duty 1.2 V / vdd over the 10 ns period
* The stage's own ripple is 30 to 40 mA larger, from the body-diode intervals at its edges, so
* its peak and valley each sit 15 to 20 mA outside these, as they do in the converter.
.param ripple={(vdd - 1.2)*(1.2/vdd)}
.param peak_target={0.15 + ripple/2}
.param valley_target={0.15 - ripple/2}

* PWM threshold and start current, refitted by the fitting runs
* ith is where PWM ends the pulse, below the peak by the turn-off delay times the current's slope.
* ilstart is the inductor current at t = 0, about 1.6 ns into a high-side pulse.
.param ith={peak_target - 0.15*(vdd - 1.2)}
.param ilstart={valley_target + 0.16*(vdd - 1.2)}
.csparam ith_now={ith}
.csparam peak_target_a={peak_target}
.csparam valley_target_a={valley_target}

* board capacitor and three bondwires on each rail, AVIN through 2 nH
VIN board 0 {vdd}
CBRD board bgnd 1u
VBGND bgnd 0 0
LPV board pvx 0.1n
RPV pvx pvm 5m
VIPV pvm PVIN 0
CPADV pvx 0 1p
LPG bgnd pgx 0.1n
RPG pgx pgm 5m
VIPG PGND pgm 0
CPADG pgx 0 1p
LAV board avx 2n
RAV avx AVIN 0.1

* The run starts about 1.6 ns into a high-side pulse, with the clock still high and PWM low at
* t = 0. Clock edges are at 5.2 ns + k x 10 ns.
VCLK clks 0 pulse({vdd} 0 0.2n 100p 100p 4.9n 10n)
RCLK clks CLK_H 100

* PWM from the inductor current
* The bench ends each pulse at a current threshold, as a peak-current loop would, and short
* runs fit the threshold so that the peak and valley are centred on the 150 mA load. The ripple
* between them then comes from the stage itself, as in the converter. PWM is held low at the
* operating point, because at ff_cold the pulse has already passed the threshold at t = 0 and a
* reset latch there gave an operating point with the high side off and VOUT at -3.2 V.
BPWM pwms 0 V = {vdd}*0.5*(1 + tanh((i(VIL) - ith)/2m))*(time > 1p)
RPWM pwms PWM 100
VEN ens 0 {vdd}
REN ens EN 100
RRDY ens READY 100

* drive supplies and gates through ammeters
* Both drivers take PVIN and AVIN through their own ammeters, so the boot rail's refill is
* counted in the boot_driver's PVIN.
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
* VSTART takes up the DC difference between SW and VOUT at the operating point, so that the run
* starts near 1.2 V out, and ISTART carries the part of the load that the inductor does not. Both
* step to zero in 1 ps. The boot capacitor has no DC path, so its voltage is set.
.ic v(BOOT)={2*vdd - 0.3}
LF SW lx 10n
VIL lx lm 0
VSTART lm ly pwl(0 {vdd - 1.2 - 0.6*ilstart} 1p 0)
RF ly VOUT 0.314
CO VOUT co 100n
RESR co 0 10m
ILOAD VOUT 0 0.15
ISTART 0 VOUT pwl(0 {0.15 - ilstart} 1p 0)

* saved vectors
* As cards rather than in the control block, because a save of a device's channel current
* made there is lost when alterparam and reset rebuild the circuit for the next run.
.save v(SW) v(PVIN) v(PGND) v(AVIN) v(BOOT) v(HG) i(VIL) i(VIPV) i(VIPG) i(VIDPV) i(VIDAV) i(VIBPV) i(VIBAV) i(VIHG) i(VING)
.save @n.xps.xmhs1.nsg13_hv_nmos[ids] @n.xps.xmhs2.nsg13_hv_nmos[ids] @n.xps.xmhs3.nsg13_hv_nmos[ids]
.save @n.xps.xmhs4.nsg13_hv_nmos[ids] @n.xps.xmhs5.nsg13_hv_nmos[ids] @n.xps.xmhs6.nsg13_hv_nmos[ids]
.save @n.xps.xmhs7.nsg13_hv_nmos[ids] @n.xps.xmhs8.nsg13_hv_nmos[ids] @n.xps.xmhs9.nsg13_hv_nmos[ids]
.save @n.xps.xmhs10.nsg13_hv_nmos[ids]
.save @n.xps.xmls1.nsg13_hv_nmos[ids] @n.xps.xmls2.nsg13_hv_nmos[ids] @n.xps.xmls3.nsg13_hv_nmos[ids]
.save @n.xps.xmls4.nsg13_hv_nmos[ids] @n.xps.xmls5.nsg13_hv_nmos[ids] @n.xps.xmls6.nsg13_hv_nmos[ids]
.save @n.xps.xmls7.nsg13_hv_nmos[ids] @n.xps.xmls8.nsg13_hv_nmos[ids] @n.xps.xmls9.nsg13_hv_nmos[ids]
.save @n.xps.xmls10.nsg13_hv_nmos[ids]

.control
* The runs take at most 5 ps a step. With ngspice's own 10 ps, ss_hot stopped with a time step
* too small in a high-side cell as SW overshot PVIN by 2.4 V on a rising edge.

* fitting runs
* Raising the threshold moves peak and valley together, so the centre's miss is taken off it. The
* first cycles alternate about the settled valley, so only the last one is used, and the next run
* starts from the current that this one had four periods later, in the same phase. Each fit
* leaves up to a third of the miss it was given, so four are run.
repeat 4
  tran 10p 46n 0 5p
  meas tran fit_peak max i(VIL) from=35.2n to=45.2n
  meas tran fit_valley min i(VIL) from=35.2n to=45.2n
  meas tran fit_start find i(VIL) at=40n
  let fit_miss = (fit_peak + fit_valley)/2 - 0.15
  let ith_fit = ith_now - fit_miss
  let ilstart_fit = fit_start - fit_miss
  print fit_miss ith_fit ilstart_fit
  alterparam ith = $&ith_fit
  alterparam ilstart = $&ilstart_fit
  destroy all
  reset
end

* measured run, three whole cycles after two of settling
tran 10p 56n 0 5p
let t1 = 25.2n
let t2 = 55.2n
let cycles = 3

* operating point
meas tran ilmax max i(VIL) from=t1 to=t2
meas tran ilmin min i(VIL) from=t1 to=t2
meas tran ilavg avg i(VIL) from=t1 to=t2
let il_peak_ma = ilmax*1000
let il_valley_ma = ilmin*1000
let il_avg_ma = ilavg*1000
let il_peak_target_ma = peak_target_a*1000
let il_valley_target_ma = valley_target_a*1000
print il_peak_ma il_valley_ma il_avg_ma il_peak_target_ma il_valley_target_ma

* on-resistance where the inductor carries 150 mA
let vdshs = v(PVIN) - v(SW)
let vdsls = v(PGND) - v(SW)
meas tran vds_hs find vdshs when i(VIL)=0.15 rise=1 from=t1
meas tran vds_ls find vdsls when i(VIL)=0.15 fall=1 from=t1
let ron_hs_mohm = vds_hs/0.15*1000
let ron_ls_mohm = vds_ls/0.15*1000
print ron_hs_mohm ron_ls_mohm

* channel losses, every cell of each switch
* The model gives each cell's channel current along its flow, never below zero.
let ihs = @n.xps.xmhs1.nsg13_hv_nmos[ids] + @n.xps.xmhs2.nsg13_hv_nmos[ids] + @n.xps.xmhs3.nsg13_hv_nmos[ids] + @n.xps.xmhs4.nsg13_hv_nmos[ids] + @n.xps.xmhs5.nsg13_hv_nmos[ids]
let ihs = ihs + @n.xps.xmhs6.nsg13_hv_nmos[ids] + @n.xps.xmhs7.nsg13_hv_nmos[ids] + @n.xps.xmhs8.nsg13_hv_nmos[ids] + @n.xps.xmhs9.nsg13_hv_nmos[ids] + @n.xps.xmhs10.nsg13_hv_nmos[ids]
let ils = @n.xps.xmls1.nsg13_hv_nmos[ids] + @n.xps.xmls2.nsg13_hv_nmos[ids] + @n.xps.xmls3.nsg13_hv_nmos[ids] + @n.xps.xmls4.nsg13_hv_nmos[ids] + @n.xps.xmls5.nsg13_hv_nmos[ids]
let ils = ils + @n.xps.xmls6.nsg13_hv_nmos[ids] + @n.xps.xmls7.nsg13_hv_nmos[ids] + @n.xps.xmls8.nsg13_hv_nmos[ids] + @n.xps.xmls9.nsg13_hv_nmos[ids] + @n.xps.xmls10.nsg13_hv_nmos[ids]
let phs = ihs*abs(vdshs)
let pls = ils*abs(vdsls)
meas tran ehs integ phs from=t1 to=t2
meas tran els integ pls from=t1 to=t2

* energy drawn from the drive rails
let pdrv = i(VIDPV)*(v(PVIN) - v(PGND)) + i(VIDAV)*v(AVIN)
let pboot = i(VIBPV)*(v(PVIN) - v(PGND)) + i(VIBAV)*v(AVIN)
meas tran edrv integ pdrv from=t1 to=t2
meas tran eboot integ pboot from=t1 to=t2

* gate charges
* Each gate is charged and discharged once a cycle, so half its integrated |current| is its
* gate charge, and that charge drawn at the rail that drives it is the gate drive.
let ihg = abs(i(VIHG))
let ing = abs(i(VING))
let vhg = v(BOOT) - v(SW)
meas tran qhg integ ihg from=t1 to=t2
meas tran qng integ ing from=t1 to=t2
meas tran vboot avg vhg from=t1 to=t2
meas tran qdpv integ i(VIDPV) from=t1 to=t2
meas tran qdav integ i(VIDAV) from=t1 to=t2
meas tran qbpv integ i(VIBPV) from=t1 to=t2
meas tran qbav integ i(VIBAV) from=t1 to=t2
meas tran vpin avg v(PVIN) from=t1 to=t2
let qg_hs_nc = qhg/2/cycles/1e-9
let qg_ls_nc = qng/2/cycles/1e-9
let qpvin_nc = (qdpv + qbpv)/cycles/1e-9
let qavin_nc = (qdav + qbav)/cycles/1e-9
let qdrv_own_nc = qpvin_nc + qavin_nc - qg_hs_nc - qg_ls_nc
let drive_ratio = qdrv_own_nc/(qg_hs_nc + qg_ls_nc)
let driver_avin_ua = qdav/cycles*100e6*1e6
print qg_hs_nc qg_ls_nc qpvin_nc qavin_nc qdrv_own_nc drive_ratio driver_avin_ua

* loss split in mW
let hs_channel_mw = ehs/(t2 - t1)*1000
let ls_channel_mw = els/(t2 - t1)*1000
let drive_mw = (edrv + eboot)/(t2 - t1)*1000
let gate_drive_mw = (qg_hs_nc*vboot + qg_ls_nc*vpin)*1e-9*100e6*1000
let driver_rest_mw = drive_mw - gate_drive_mw
print hs_channel_mw ls_channel_mw gate_drive_mw driver_rest_mw drive_mw

* whole stage
* What the stage takes at its PVIN, PGND and AVIN pins less what it gives the inductor at SW. Beyond
* the channels and the drive this holds the body diodes, the junctions and the damped decoupling.
let pstage = i(VIPV)*v(PVIN) - i(VIPG)*v(PGND) + (i(VIDAV) + i(VIBAV))*v(AVIN) - i(VIL)*v(SW)
meas tran estage integ pstage from=t1 to=t2
let stage_loss_mw = estage/(t2 - t1)*1000
let stage_rest_mw = stage_loss_mw - hs_channel_mw - ls_channel_mw - drive_mw
print stage_loss_mw stage_rest_mw

* switch loss, only at the converter's own currents
let switch_loss = hs_channel_mw + ls_channel_mw + drive_mw
let peak_miss = abs(il_peak_ma - il_peak_target_ma)
let valley_miss = abs(il_valley_ma - il_valley_target_ma)
if peak_miss le 20 & valley_miss le 20
  let switch_loss_mw = switch_loss
  print switch_loss_mw
else
  echo "power_switches: inductor current off its target, switch_loss_mw not given"
  print switch_loss
end
.endc
.end

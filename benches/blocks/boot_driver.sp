* boot_driver bench: boot driver and switches, filter and load, requests and low-side gate from the bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../ip/boot_driver.sp
.include ../../ip/power_switches.sp
.param vdd=3.3
* Inductor current at the high side's request, and the request's length. The soft edge of -0.23 A
* is the worst case at low input, and at 3.6 V the run takes the pump-assisted valley of +0.1 A,
* whose rising edge waits for the fallback.
.param valley={vdd > 3.45 ? 0.1 : -0.23}
.param ton=4.3n
.param vstart=1.2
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

* Requests. HS_ON rises and LS_ON falls at 0.2 ns + k x 10 ns, when the low side's request starts
* its turn-off. NG falls 1.1 ns later at 3.3 V, 1.45 ns at 3.0 V and 0.77 ns at 3.6 V, as the
* driver's delay in that path gives it at tt, ss_hot and ff_cold. After HS_ON falls, NG rises 0.8 ns
* later, once SW has fallen, and LS_ON follows NG by 0.3 ns.
.param ngstart={vdd < 3.15 ? 1.3n : (vdd > 3.45 ? 0.62n : 0.95n)}
VHS hss 0 pulse(0 {vdd} 0.2n 100p 100p {ton} 10n)
RHS hss HS_ON 100
VLS lss 0 pulse({vdd} 0 0.2n 100p 100p {ton + 1.1n} 10n)
RLS lss LS_ON 100
VNG ngs 0 pulse(0 {vdd} {ngstart} 100p 100p {ton + 0.9n - ngstart} 10n)
RNG ngs NGIN 10

* Low-side gate. A plain inverter on PVIN gives a 0.3 ns edge into the 30 pC gate, and turns off
* about 0.5 ns after its input rises.
XMNGN NG NGIN PGND PGND sg13_hv_nmos w=800u l=0.45u ng=80
XMNGP NG NGIN PVIN PVIN sg13_hv_pmos w=1600u l=0.40u ng=160

VIPB PVIN PVBD 0
VIAV AVIN AVBD 0
* The boot rail reaches its DC value only through logic that it supplies itself, so the operating
* point starts it charged, as the low side's on-time leaves it.
.ic v(BOOT)={vdd}
XBD HS_ON LS_ON SW BOOT HGD AVBD 0 PVBD PGND boot_driver
VIHG HGD HG 0
XPS HG NG SW BOOT PVIN PGND power_switches

* Filter and load. The run starts in the low side's on-time with the inductor at the valley current
* and 1.2 V out: ISTART and VSTART hold the operating point and step to zero in 1 ps.
.param ripple={(vdd - vstart)*ton/10n}
.param iload={vstart > 0 ? valley + ripple/2 : 0}
LF SW lx 10n
VSTART lx ly pwl(0 {-vstart - valley*0.314} 1p 0)
RF ly VOUT 0.314
CO VOUT co 100n
RESR co 0 10m
ILOAD VOUT 0 {iload}
ISTART 0 VOUT pwl(0 {iload - valley} 1p 0)

.control
save v(SW) v(PVIN) v(PGND) v(BOOT) v(HG) v(NG) v(VOUT) v(HS_ON) v(LS_ON) i(LF) i(VIPB) i(VIAV) i(VIHG) v(xbd.bg)
tran 5p 61n

* figures over the last two cycles
let t1 = 41n
let t2 = 61n
let vsw = v(SW) - v(PGND)
let boot_sw = v(BOOT) - v(SW)
let boot_pgnd = v(BOOT) - v(PGND)
meas tran bsmin min boot_sw from=t1 to=t2
meas tran bmax max boot_pgnd from=5n to=t2
let boot_sw_min_v = bsmin
let boot_max_v = bmax
print boot_sw_min_v boot_max_v

* boot PMOS charge each way: everything the block draws from PVIN goes through it
let ipin = i(VIPB)
let ipin_in = ipin*(ipin gt 0)
let ipin_back = -ipin*(ipin lt 0)
meas tran qin integ ipin_in from=t1 to=t2
meas tran qback integ ipin_back from=t1 to=t2
let boot_pmos_charge_in_pc = qin/2/1e-12
let boot_pmos_charge_back_pc = qback/2/1e-12
print boot_pmos_charge_in_pc boot_pmos_charge_back_pc

* high-side body diode: time with SW more than 0.3 V above PVIN, per rising edge
let above = v(SW) gt (v(PVIN) + 0.3)
meas tran tabove integ above from=t1 to=t2
let diode_rise_ns = tabove/2/1e-9
let below = vsw lt -0.3
meas tran tbelow integ below from=t1 to=t2
let diode_fall_ns = tbelow/2/1e-9
print diode_rise_ns diode_fall_ns

* stress
let vgs_hs = v(HG) - v(SW)
let vds_hs = v(PVIN) - v(SW)
meas tran hgmax max vgs_hs from=5n to=t2
meas tran vdsmax max vds_hs from=5n to=t2
meas tran vdsmin min vds_hs from=5n to=t2
let hg_vgs_max_v = hgmax
let hs_vds_max_v = max(abs(vdsmax), abs(vdsmin))
print hg_vgs_max_v hs_vds_max_v

* high side's release: from HS_ON falling to the gate 0.7 V above SW, in the fifth cycle
meas tran hsoff_from when v(HS_ON)=1.5 fall=1 td=41n
meas tran hsoff_to when vgs_hs=0.7 fall=1 td=44.7n
let hs_release_ns = (hsoff_to - hsoff_from)/1e-9
print hs_release_ns

* fastest SW slew on the rising edges
let dsw = deriv(vsw)
meas tran slewmax max dsw from=t1 to=t2
let sw_slew_max_v_per_ns = slewmax/1e9
print sw_slew_max_v_per_ns

* gate charge, and the block's own charge beyond it
let ihg = -i(VIHG)
let ihg_on = ihg*(ihg gt 0)
meas tran qhg integ ihg_on from=t1 to=t2
meas tran qpv integ ipin from=t1 to=t2
meas tran qav integ i(VIAV) from=t1 to=t2
let qg_hs_pc = qhg/2/1e-12
let boot_driver_charge_pc = qpv/2/1e-12 - qg_hs_pc
let boot_driver_avin_pc = qav/2/1e-12
print qg_hs_pc boot_driver_charge_pc boot_driver_avin_pc

* on-resistance where the inductor carries 150 mA during the on-time
let il = i(LF)
meas tran vdsr find vds_hs when il=0.15 cross=LAST
meas tran ilmax max il from=t1 to=t2
meas tran ilmin min il from=t1 to=t2
meas tran vout_avg avg v(VOUT) from=t1 to=t2
let ron_hs_mohm = vdsr/0.15*1000
let il_peak_ma = ilmax*1000
let il_valley_ma = ilmin*1000
let vout_v = vout_avg
print ron_hs_mohm il_peak_ma il_valley_ma vout_v

* start from rest: no inductor current at the request, so SW waits for the fallback
alterparam valley=0
alterparam vstart=0
reset
save v(SW) v(PGND) v(HG) v(HS_ON) v(NG) i(LF)
tran 5p 5n
let hg_sw_rest = v(HG) - v(SW)
meas tran rest_from when v(HS_ON)=1.5 rise=1
meas tran rest_to when hg_sw_rest=1.5 rise=1
meas tran rest_il find i(LF) at=rest_from
let fallback_ns = (rest_to - rest_from)/1e-9
let rest_valley_ma = rest_il*1000
let dsw_rest = deriv(v(SW) - v(PGND))
meas tran rest_slew max dsw_rest from=0.2n to=5n
let fallback_slew_v_per_ns = rest_slew/1e9
print fallback_ns rest_valley_ma fallback_slew_v_per_ns

* the low side must be off before the high side reaches its threshold
meas tran rest_on when hg_sw_rest=0.9 rise=1
meas tran rest_ng find v(NG) at=rest_on
let rest_ng_at_hs_on_v = rest_ng
print rest_ng_at_hs_on_v
.endc
.end

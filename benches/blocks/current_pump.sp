* current_pump bench: 1 nH into a 1.2 V output held by a large capacitor
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/current_pump.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* supplies, PVIN and PGND through the bondwires
VIN board 0 {vdd}
VIAV board AVIN 0
LPV board pvx 0.1n
RPV pvx PVIN 5m
CPADV pvx 0 1p
LPG 0 pgx 0.1n
RPG pgx PGND 5m
CPADG pgx 0 1p
CDV PVIN PGND 5n

* bias sinks 10 uA from IB, as the bias block's NMOS drain
IBIAS IB 0 10u

* enables from level shifters, 100 ohm and 100 ps
VSRC srcs 0 pulse(0 {vdd} 20n 100p 100p 30n 200n)
RSRC srcs SRC 100
VSNK snks 0 pulse(0 {vdd} 80n 100p 100p 30n 200n)
RSNK snks SNK 100
VCOK coks 0 {vdd}
RCOK coks COK 100

XPUMP SRC SNK COK COK IB PUMP AVIN 0 PVIN PGND current_pump

* output: 1 nH to VOUT, held at 1.2 V by 1 uF
LO PUMP VOUT 1n
CO VOUT 0 1u ic=1.2
RO VOUT vref 1
VREF vref 0 1.2

.control
save i(LO) i(VIAV) v(SRC) v(SNK)
tran 20p 120n
let ip = i(LO)
let iav = i(VIAV)
meas tran src_a avg ip from=40n to=50n
meas tran snk_a avg ip from=100n to=110n
meas tran tsrc when v(SRC)=1.65 rise=1
meas tran tsnk when v(SNK)=1.65 rise=1
let half_src = src_a/2
let half_snk = snk_a/2
meas tran tsrc_half when ip=half_src rise=1
meas tran tsnk_half when ip=half_snk fall=1
meas tran iav_idle avg iav from=5n to=15n
meas tran src_pk max ip from=20n to=50n
meas tran snk_pk min ip from=80n to=110n
meas tran leak_off avg ip from=60n to=78n
let src_ma = src_a*1000
let snk_ma = -snk_a*1000
let src_half_ns = (tsrc_half - tsrc)*1e9
let snk_half_ns = (tsnk_half - tsnk)*1e9
let idle_ua = iav_idle*1e6
let off_ua = leak_off*1e6
let src_peak_ma = src_pk*1000
let snk_peak_ma = -snk_pk*1000
print src_ma snk_ma src_half_ns snk_half_ns idle_ua off_ua src_peak_ma snk_peak_ma
.endc
.end

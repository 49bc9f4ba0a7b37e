* error_amplifier block bench: open-loop AC and output range into 2 pF

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/error_amplifier.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* bias block sink, off with the enable
IBIAS ib 0 dc 10u pwl(0 10u 400n 10u 401n 0)

* INN closes a DC loop through 1 kH with the output held 0.6 V above it, so
* the amplifier is open loop above a few hertz, for the AC run and for the
* +-30 mV input steps that find the output limits
VREF vref_src 0 dc 0.6 ac 1 pwl(0 0.6 50n 0.6 50.1n 0.63 150n 0.63 150.1n 0.57 250n 0.57 250.1n 0.6)
RREF vref_src inp 100
XAC inp inn out ib en_h avin 0 error_amplifier
LDC out_shift inn 1k
VSHIFT out out_shift 0.6
CAC inn 0 1

* load: compensator and PWM comparator input
CLOAD out 0 2p

* enable through 100 ohm, low from 400 ns
VEN en_src 0 dc {vdd} pwl(0 {vdd} 400n {vdd} 400.1n 0)
REN en_src en_h 100

.control
save v(out) v(inp) i(VAVIN)
ac dec 40 1k 2g
let gain = db(v(out) / v(inp))
let ph = 180 / pi * cph(v(out) / v(inp))
meas ac gain_db find gain at=1k
meas ac f0db when gain=0
meas ac ph0db find ph when gain=0
let gbw_mhz = f0db / 1e6
let pm_deg = 180 + ph0db
print gain_db
print gbw_mhz
print pm_deg

* gain at the ends of the 0.7 to 1.7 V output range
alter vshift dc=0.1
ac dec 10 1k 10k
let gain_lo = db(v(out) / v(inp))
meas ac gain_out_0v7_db find gain_lo at=1k
print gain_out_0v7_db
alter vshift dc=1.1
ac dec 10 1k 10k
let gain_hi = db(v(out) / v(inp))
meas ac gain_out_1v7_db find gain_hi at=1k
print gain_out_1v7_db
alter vshift dc=0.6

tran 50p 500n
meas tran out_max_v max v(out) from=100n to=150n
meas tran out_min_v min v(out) from=200n to=250n
meas tran i_on avg i(VAVIN) from=340n to=390n
meas tran i_off avg i(VAVIN) from=460n to=500n
meas tran out_off_v avg v(out) from=460n to=500n
let iq_ua = -1e6 * i_on
let off_na = 1e9 * abs(i_off)
print out_min_v
print out_max_v
print iq_ua
print off_na
print out_off_v
.endc
.end

* pwm_comparator block bench: delay against a 0.1 V/ns ramp at three EAO levels

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/pwm_comparator.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* bias block sink, off with the enable
IBIAS ib 0 dc 0 pwl(0 0 10n 0 11n 10u)

* ramp: 0.75 V floor, 0.1 V/ns for 9 ns, 1 ns reset, through 100 ohm
VRAMP ramp_src 0 pulse(0.75 1.65 20n 9n 0.5n 1p 10n)
RRAMP ramp_src inp 100

* EAO: 0.9, 1.2 and 1.5 V for three cycles each, from the amplifier's
* output impedance and the compensator load
VEAO eao_src 0 pwl(0 0.9 49.6n 0.9 49.9n 1.2 79.6n 1.2 79.9n 1.5)
REAO eao_src inn 1k
CEAO inn 0 2p

VEN en_src 0 pwl(0 0 10n 0 10.1n {vdd})
REN en_src en_h 100

XDUT inp inn out ib en_h avin 0 pwm_comparator

* load: dead-time driver latch input
XLN ld out 0 0 sg13_hv_nmos w=1u l=0.45u
XLP ld out avin avin sg13_hv_pmos w=2u l=0.4u

.save v(inp) v(inn) v(out) v(avin) i(VAVIN)
.tran 10p 110n

.control
run
meas tran vdd_v avg v(avin) from=20n to=110n
let half = vdd_v / 2
let diff = v(inp) - v(inn)
meas tran i_off avg i(VAVIN) from=2n to=9n
meas tran out_off_v avg v(out) from=2n to=9n
meas tran i_on avg i(VAVIN) from=60n to=70n

* middle level, 1.2 V
meas tran tx_r when diff=0 rise=1 from=60n
meas tran to_r when v(out)=half rise=1 from=60n
meas tran tx_f when diff=0 fall=1 from=62n
meas tran to_f when v(out)=half fall=1 from=62n
let delay_rise_ns = 1e9 * (to_r - tx_r)
let delay_fall_ns = 1e9 * (to_f - tx_f)

* low and high levels
meas tran tx_rl when diff=0 rise=1 from=30n
meas tran to_rl when v(out)=half rise=1 from=30n
meas tran tx_rh when diff=0 rise=1 from=90n
meas tran to_rh when v(out)=half rise=1 from=90n
let delay_rise_low_ns = 1e9 * (to_rl - tx_rl)
let delay_rise_high_ns = 1e9 * (to_rh - tx_rh)

let iq_ua = -1e6 * i_on
let off_na = 1e9 * abs(i_off)
print delay_rise_ns
print delay_fall_ns
print delay_rise_low_ns
print delay_rise_high_ns
print iq_ua
print off_na
print out_off_v
.endc
.end

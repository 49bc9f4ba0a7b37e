* ramp_generator block bench: floor, amplitude and reset width at 100 MHz

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/ramp_generator.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* bias block sink, off with the enable
IBIAS ib 0 dc 0 pwl(0 0 20n 0 21n 10u)

* clock and enable through 100 ohm, 100 ps edges, clock starting after the enable
VCLK clk_src 0 pulse(0 {vdd} 30n 100p 100p 4.9n 10n)
RCLK clk_src clk_h 100
VEN en_src 0 pwl(0 0 20n 0 20.1n {vdd})
REN en_src en_h 100

XDUT clk_h en_h ramp ib avin 0 ramp_generator

* load: PWM comparator input gate
XLOAD ld ramp ls avin sg13_hv_pmos w=16u l=0.5u ng=2
VLS ls 0 2.3
VLD ld 0 0.4

.save v(ramp) v(clk_h) v(avin) v(xdut.pulse) i(VAVIN)
.tran 10p 200n

.control
run
meas tran i_off avg i(VAVIN) from=5n to=15n
meas tran ramp_off_v avg v(ramp) from=5n to=15n
meas tran i_on avg i(VAVIN) from=100n to=200n
meas tran vdd_v avg v(avin) from=100n to=200n
let phalf = vdd_v / 2
meas tran t_clk when v(clk_h)=phalf rise=1 from=180n
meas tran t_up when v(xdut.pulse)=phalf rise=1 from=180n
meas tran t_dn when v(xdut.pulse)=phalf fall=1 from=180n
let reset_ns = 1e9 * (t_dn - t_up)
let pulse_delay_ns = 1e9 * (t_up - t_clk)

* The linear part of the ramp, extended over the 9 ns after the reset, gives the
* amplitude. The reset switch drops the ramp a little below its floor as it
* opens, which a plain minimum would count.
let t_a = t_clk + 2.5e-9
let t_b = t_clk + 9.5e-9
meas tran v_a find v(ramp) at=t_a
meas tran v_b find v(ramp) at=t_b
let slope = (v_b - v_a) / 7e-9
let amplitude_v = slope * 9e-9
let floor_v = v_a - slope * 1.5e-9
let gain_ratio = vdd_v / amplitude_v
meas tran ramp_min_v min v(ramp) from=180n to=190n
meas tran ramp_max_v max v(ramp) from=180n to=190n
let iq_ua = -1e6 * i_on
let off_na = 1e9 * abs(i_off)
print floor_v
print amplitude_v
print gain_ratio
print reset_ns
print ramp_min_v
print ramp_max_v
print pulse_delay_ns
print iq_ua
print off_na
print ramp_off_v
.endc
.end

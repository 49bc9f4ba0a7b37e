* clock_monitor block bench: start, stop low, restart, stop high, power-down current

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/clock_monitor.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* enables through 100 ohm, 100 ps edges
VEN en_src 0 pwl(0 0 20n 0 20.1n {vdd})
REN en_src en_h 100
VOK ok_src 0 pwl(0 0 20n 0 20.1n {vdd})
ROK ok_src bias_ok 100

* clock from the level shifter: runs from 200 ns, stops low after 705 ns, runs again from 900 ns
* and stops high at 1300 ns
* The gate changes only while the clock sits at a level, so the pieces join without an edge.
VPULSE pulse 0 pulse(0 {vdd} 200n 100p 100p 4.9n 10n)
VRUN run 0 pwl(0 1 707n 1 707.1n 0 897n 0 897.1n 1 1302n 1 1302.1n 0)
VHOLD hold 0 pwl(0 0 1301n 0 1301.1n {vdd})
BCLK clk_src 0 v = v(pulse) * v(run) + v(hold) * (1 - v(run))
RCLK clk_src clk_h 100

XDUT clk_h en_h bias_ok clk_ok ready avin 0 clock_monitor

* loads: enable gates of the driver, the pump and the pump feed-forward on CLK_OK
XLOKN 0 clk_ok 0 0 sg13_hv_nmos w=16u l=0.6u
XLOKP avin clk_ok avin avin sg13_hv_pmos w=14u l=0.5u
* loads: soft-start, the error amplifier's enable and a level_down on READY
XLRDN 0 ready 0 0 sg13_hv_nmos w=3.5u l=0.6u
XLRDP avin ready avin avin sg13_hv_pmos w=5u l=0.5u

.save v(avin) v(clk_h) v(clk_ok) v(ready) i(VAVIN)
.tran 0.1n 1550n

.control
run
meas tran supply avg v(avin) from=2n to=18n
let half = 0.5 * supply

* edges
let first_edge = 200.05e-9
let last_low_edge = 705.05e-9
let restart_edge = 900.05e-9
let last_high_edge = 1300.05e-9
meas tran t_rise when v(clk_ok)=half rise=1 from=20n
meas tran t_fall_low when v(clk_ok)=half fall=1 from=705n
meas tran t_rerise when v(clk_ok)=half rise=1 from=705n
meas tran t_fall_high when v(clk_ok)=half fall=1 from=1300n
let ok_rise_ns = 1e9 * (t_rise - first_edge)
let ok_fall_ns = 1e9 * (t_fall_low - last_low_edge)
let ok_rerise_ns = 1e9 * (t_rerise - restart_edge)
let ok_fall_high_ns = 1e9 * (t_fall_high - last_high_edge)

* no dip while running
meas tran ok_min_first min v(clk_ok) from=300n to=705n
meas tran ok_min_second min v(clk_ok) from=1000n to=1300n
meas tran ready_min_first min v(ready) from=300n to=705n
meas tran ready_min_second min v(ready) from=1000n to=1300n
let ok_min_v = ok_min_first
if ok_min_second < ok_min_v
  let ok_min_v = ok_min_second
end
let ready_min_v = ready_min_first
if ready_min_second < ready_min_v
  let ready_min_v = ready_min_second
end

* low before the first edge and after each stop
meas tran ok_max_idle max v(clk_ok) from=0 to=200n
meas tran ok_max_stopped max v(clk_ok) from=850n to=900n
meas tran ok_max_held max v(clk_ok) from=1450n to=1550n
meas tran ready_max_held max v(ready) from=1450n to=1550n
let ok_max_stopped_v = ok_max_idle
if ok_max_stopped > ok_max_stopped_v
  let ok_max_stopped_v = ok_max_stopped
end
if ok_max_held > ok_max_stopped_v
  let ok_max_stopped_v = ok_max_held
end
if ready_max_held > ok_max_stopped_v
  let ok_max_stopped_v = ready_max_held
end

* supply
meas tran i_run avg i(VAVIN) from=400n to=700n
meas tran i_off avg i(VAVIN) from=2n to=18n
let iq_ua = 1e6 * abs(i_run)
let off_na = 1e9 * abs(i_off)

print ok_rise_ns
print ok_fall_ns
print ok_rerise_ns
print ok_fall_high_ns
print ok_min_v
print ready_min_v
print ok_max_stopped_v
print iq_ua
print off_na
.endc
.end

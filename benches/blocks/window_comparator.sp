* window_comparator block bench: trip and release points, delays, excursion, current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/window_comparator.sp
.include ../../ip/level_down.sp
.param vdd=3.3
.param vddl=1.2
.option method=gear reltol=1e-4

* threshold: VHI of the 1.2 V setting
.param vth=0.608333

* The first run sweeps slowly for the static trip and release points, the second
* steps around the measured points. Between the runs the control block writes the
* measured offsets into dtrip and drel and sets run=2.
.param run=1
.param dtrip=0
.param drel=0.004
.param sweep={run<1.5 ? 1 : 0}
.param steps={run<1.5 ? 0 : 1}

VAVIN AVIN 0 {vdd}
VVDDL VDDL 0 {vddl}

* enable at 20 ns; the bias pin sinks 10 uA once enabled, as the bias block does
VEN ENS 0 PWL(0 0 20n 0 20.1n {vdd})
REN ENS EN_H 100
IIB IB 0 PWL(0 0 20n 0 20.1n 10u)

* first run on INP: 15 mV below the threshold, up to 15 mV above in 1 us, back down
VSWP INPS INPA PWL(0 {-0.015*sweep} 300n {-0.015*sweep} 1.3u {0.015*sweep}
+ 1.5u {0.015*sweep} 2.5u {-0.015*sweep} 2.6u {-0.015*sweep})

* second run on INP, from 20 mV on the far side to 5 mV past the measured point:
* trip at 100 ns, release at 300 ns, then a 3 ns excursion 5 mV past the trip point
* from 10 mV inside (0.3 ns edges, 3 ns beyond the trip point) at 900 ns
VSTP INPA INPB PWL(0 {steps*(dtrip-0.02)} 100n {steps*(dtrip-0.02)}
+ 100.05n {steps*(dtrip+0.005)} 200n {steps*(dtrip+0.005)} 200.05n {steps*(dtrip+0.02)}
+ 300n {steps*(dtrip+0.02)} 300.05n {steps*(-drel-0.005)} 400n {steps*(-drel-0.005)} 400.05n 0
+ 850n 0 850.05n {steps*(dtrip-0.01)} 900n {steps*(dtrip-0.01)} 900.3n {steps*(dtrip+0.005)}
+ 903.1n {steps*(dtrip+0.005)} 903.4n {steps*(dtrip-0.01)} 950n {steps*(dtrip-0.01)} 950.05n 0)
VTHP INPB 0 {vth}
RINP INPS INP 100

* second run on INN, as the BELOW comparator sees SENSE: trip at 500 ns, release at
* 700 ns, excursion at 1000 ns
VSTN INNS INNB PWL(0 0 400n 0 400.05n {steps*(0.02-dtrip)} 500n {steps*(0.02-dtrip)}
+ 500.05n {steps*(-0.005-dtrip)} 600n {steps*(-0.005-dtrip)} 600.05n {steps*(-0.02-dtrip)}
+ 700n {steps*(-0.02-dtrip)} 700.05n {steps*(drel+0.005)} 800n {steps*(drel+0.005)} 800.05n 0
+ 950n 0 950.05n {steps*(0.01-dtrip)} 1u {steps*(0.01-dtrip)} 1.0003u {steps*(-0.005-dtrip)}
+ 1.0031u {steps*(-0.005-dtrip)} 1.0034u {steps*(0.01-dtrip)} 1.05u {steps*(0.01-dtrip)})
VTHN INNB 0 {vth}
RINN INNS INN 100

XDUT INP INN OUT IB EN_H AVIN 0 window_comparator

* level_down input, then wire
XLOAD OUT OUTL AVIN VDDL 0 level_down
XCW OUT 0 cparasitic c=20f

.save v(INP) v(INN) v(OUT) v(AVIN) i(VAVIN)

.control
* static points and current
tran 0.2n 2.6u
let mid = v(avin)[0]/2
meas tran off_a avg i(VAVIN) from=10n to=20n
meas tran below_a avg i(VAVIN) from=200n to=300n
meas tran above_a avg i(VAVIN) from=1.4u to=1.5u
meas tran up_v find v(INP) when v(OUT)=$&mid rise=1 from=300n to=1.5u
meas tran down_v find v(INP) when v(OUT)=$&mid fall=1 from=1.5u to=2.6u
meas tran inn_v avg v(INN) from=300n to=2.6u
let hysteresis_mv = (up_v - down_v)*1e3
let offset_mv = (up_v - inn_v)*1e3
let iq_ua = max(-below_a, -above_a)*1e6
let off_na = abs(off_a)*1e9
print hysteresis_mv offset_mv iq_ua off_na

* steps around the measured points
let trip_offset = up_v - inn_v
let release_offset = inn_v - down_v
alterparam dtrip = $&trip_offset
alterparam drel = $&release_offset
alterparam run = 2
reset
tran 0.05n 1.05u
let mid2 = v(avin)[0]/2
meas tran t_rise_p when v(OUT)=$&mid2 rise=1 from=100n to=200n
meas tran t_fall_p when v(OUT)=$&mid2 fall=1 from=300n to=400n
meas tran t_rise_n when v(OUT)=$&mid2 rise=1 from=500n to=600n
meas tran t_fall_n when v(OUT)=$&mid2 fall=1 from=700n to=800n
meas tran t_exc_p when v(OUT)=$&mid2 rise=1 from=900n to=910n
meas tran t_exc_n when v(OUT)=$&mid2 rise=1 from=1u to=1.01u
let trip_inp_ns = (t_rise_p - 100.025n)*1e9
let release_inp_ns = (t_fall_p - 300.025n)*1e9
let trip_inn_ns = (t_rise_n - 500.025n)*1e9
let release_inn_ns = (t_fall_n - 700.025n)*1e9
* the excursion crosses the trip point 2/3 of the way up its 0.3 ns edge
let excursion_inp_ns = (t_exc_p - 900.2n)*1e9
let excursion_inn_ns = (t_exc_n - 1000.2n)*1e9
let delay_rise_ns = max(trip_inp_ns, trip_inn_ns)
let delay_fall_ns = max(release_inp_ns, release_inn_ns)
let excursion_trip_ns = max(excursion_inp_ns, excursion_inn_ns)
print delay_rise_ns delay_fall_ns excursion_trip_ns
print trip_inp_ns trip_inn_ns release_inp_ns release_inn_ns excursion_inp_ns excursion_inn_ns
.endc
.end

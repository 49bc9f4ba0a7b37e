* window_comparator block bench: delay, hysteresis, offset, current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/window_comparator.sp
.include ../../ip/level_down.sp
.param vdd=3.3
.param vddl=1.2
.param vth=0.6125
.csparam vth_cs={vth}
.option method=gear reltol=1e-4

VAVIN AVIN 0 {vdd}
VVDDL VDDL 0 {vddl}

* enable at 20 ns
VEN ENS 0 PWL(0 0 20n 0 20.1n {vdd})
REN ENS EN_H 100

* bias pin as the bias block presents it, off while disabled
IIB IB 0 PWL(0 0 20n 0 20.1n 10u)

* threshold at VHI, 1.2 V setting
VINN INNS 0 {vth}
RINN INNS INN 100

* steps of 10 mV overdrive each way, then a slow triangle for the trip points.
* Overdrive is counted from INN, so half the hysteresis comes out of it.
VINP INPS 0 PWL(0 {vth-0.01} 300n {vth-0.01} 300.1n {vth+0.01} 400n {vth+0.01} 400.1n {vth-0.01}
+ 500n {vth-0.015} 1.5u {vth+0.015} 2.5u {vth-0.015})
RINP INPS INP 100

XDUT INP INN OUT IB EN_H AVIN 0 window_comparator

* level_down input, then wire
XLOAD OUT OUTL AVIN VDDL 0 level_down
XCW OUT 0 cparasitic c=20f

.save v(INP) v(INN) v(OUT) v(AVIN) i(VAVIN)

.control
tran 0.1n 2.5u
let mid = v(avin)[0]/2
meas tran off_a avg i(VAVIN) from=10n to=20n
meas tran off_out_v find v(OUT) at=19n
meas tran low_a avg i(VAVIN) from=250n to=300n
meas tran high_a avg i(VAVIN) from=350n to=400n
meas tran rise_s trig v(INP) val=$&vth_cs rise=1 from=290n targ v(OUT) val=$&mid rise=1 from=290n
meas tran fall_s trig v(INP) val=$&vth_cs fall=1 from=390n targ v(OUT) val=$&mid fall=1 from=390n
meas tran up_v find v(INP) when v(OUT)=$&mid rise=1 from=600n to=1.5u
meas tran down_v find v(INP) when v(OUT)=$&mid fall=1 from=1.5u to=2.5u
meas tran inn_v avg v(INN) from=600n to=2.5u

let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let hysteresis_mv = (up_v - down_v)*1e3
let offset_mv = ((up_v + down_v)/2 - inn_v)*1e3
let iq_ua = max(-low_a, -high_a)*1e6
let off_na = abs(off_a)*1e9
let off_out_v = off_out_v
print delay_rise_ns delay_fall_ns hysteresis_mv offset_mv iq_ua off_na off_out_v
.endc
.end

* window_adc block bench: trip points and hysteresis at both settings
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/reference_ladder.sp
.include ../../ip/window_comparator.sp
.include ../../ip/window_adc.sp
.include ../../ip/level_down.sp
.param vdd=3.3
.param vddl=1.2
.option method=gear reltol=1e-4

VAVIN AVIN 0 {vdd}
VVDDL VDDL 0 {vddl}

* buffered bandgap
VBGS VBGS 0 1.2
RBG VBGS VBG 100

VEN ENS 0 {vdd}
REN ENS EN_H 100
VSEL SELS 0 PWL(0 {vdd} 2.3u {vdd} 2.3001u 0)
RSEL SELS VSEL_H 100

* enabled from the start; bias pins as the bias block presents them
IIBA IB_A 0 10u
IIBB IB_B 0 10u

* SENSE swept 12 mV past each threshold at 50 mV/us, up then down. The 1.0 V
* sweep waits 2.5 us, nine time constants, for the soft-start capacitor to follow
* VSET, because its current through the ladder moves VLO.
VSN SNS 0 PWL(0 0.5755 300n 0.5755 1.28u 0.6245 2.26u 0.5755 2.3u 0.4755 4.8u 0.4755 5.78u 0.5245 6.76u 0.4755)
RSN SNS SENSE 100

XDUT VBG VSEL_H EN_H SENSE IB_A IB_B VSET ABOVE BELOW AVIN 0 window_adc

* level_down inputs, soft-start RC on VSET
XLA ABOVE ABOVE_L AVIN VDDL 0 level_down
XLB BELOW BELOW_L AVIN VDDL 0 level_down
XCWA ABOVE 0 cparasitic c=20f
XCWB BELOW 0 cparasitic c=20f
XRSS VSET SS 0 rppd w=1u l=150u b=0
XCSS SS 0 cap_cmim w=50u l=50u

.save v(SENSE) v(ABOVE) v(BELOW) v(AVIN)

.control
tran 1n 6.76u
let mid = v(avin)[0]/2
meas tran ahr12 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=300n to=1.28u
meas tran ahf12 find v(SENSE) when v(ABOVE)=$&mid fall=1 from=1.28u to=2.26u
meas tran blr12 find v(SENSE) when v(BELOW)=$&mid rise=1 from=1.28u to=2.26u
meas tran blf12 find v(SENSE) when v(BELOW)=$&mid fall=1 from=300n to=1.28u
meas tran ahr10 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=4.8u to=5.78u
meas tran ahf10 find v(SENSE) when v(ABOVE)=$&mid fall=1 from=5.78u to=6.76u
meas tran blr10 find v(SENSE) when v(BELOW)=$&mid rise=1 from=5.78u to=6.76u
meas tran blf10 find v(SENSE) when v(BELOW)=$&mid fall=1 from=4.8u to=5.78u
let above_rise_v_12 = ahr12
let above_fall_v_12 = ahf12
let below_rise_v_12 = blr12
let below_fall_v_12 = blf12
let above_rise_v_10 = ahr10
let above_fall_v_10 = ahf10
let below_rise_v_10 = blr10
let below_fall_v_10 = blf10
let hysteresis_above_mv_12 = (ahr12 - ahf12)*1e3
let hysteresis_below_mv_12 = (blf12 - blr12)*1e3
let hysteresis_above_mv_10 = (ahr10 - ahf10)*1e3
let hysteresis_below_mv_10 = (blf10 - blr10)*1e3
print above_rise_v_12 above_fall_v_12 below_rise_v_12 below_fall_v_12
print above_rise_v_10 above_fall_v_10 below_rise_v_10 below_fall_v_10
print hysteresis_above_mv_12 hysteresis_below_mv_12 hysteresis_above_mv_10 hysteresis_below_mv_10
.endc
.end

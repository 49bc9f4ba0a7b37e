* window_adc block bench: trip and release points of both comparators at both settings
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

* enabled at 20 ns, because the operating point with both comparators inside their
* hysteresis does not converge at ff_cold
VEN ENS 0 PWL(0 0 20n 0 20.1n {vdd})
REN ENS EN_H 100
VSEL SELS 0 PWL(0 {vdd} 8.5u {vdd} 8.5001u 0)
RSEL SELS VSEL_H 100

* bias pins as the bias block presents them
IIBA IB_A 0 PWL(0 0 20n 0 20.1n 10u)
IIBB IB_B 0 PWL(0 0 20n 0 20.1n 10u)

* SENSE at each setting: 20 mV/us up through VHI, down through VLO and back, for the
* static points, then the load-step slope (0.9 mV/ns at SENSE, 1.8 mV/ns at the
* output) from VSET down through VLO and, after a slow return, from VSET up through
* VHI. The ladder and its 3 pF filters settle with about 0.45 us, so each part
* starts 3.8 us after the ladder is switched on or 2.8 us after it is switched over;
* the capacitor current through the ladder would otherwise move the thresholds.
VSN SNS 0 PWL(0 0.600 3.8u 0.600 4.8u 0.620 6.8u 0.580 7.8u 0.600
+ 7.9u 0.600 7.922u 0.580 8u 0.580 8.2u 0.600 8.3u 0.600 8.322u 0.620 8.4u 0.620 8.5u 0.600
+ 11u 0.500 11.3u 0.500 12.3u 0.520 14.3u 0.480 15.3u 0.500
+ 15.4u 0.500 15.422u 0.480 15.5u 0.480 15.7u 0.500 15.8u 0.500 15.822u 0.520 15.9u 0.520 16u 0.500)
RSN SNS SENSE 100

XDUT VBG VSEL_H EN_H SENSE IB_A IB_B VSET ABOVE BELOW AVIN 0 window_adc

* level_down inputs, soft-start RC on VSET
XLA ABOVE ABOVE_L AVIN VDDL 0 level_down
XLB BELOW BELOW_L AVIN VDDL 0 level_down
XCWA ABOVE 0 cparasitic c=20f
XCWB BELOW 0 cparasitic c=20f
XRSS VSET SS 0 rppd w=1u l=150u b=0
XCSS SS 0 cap_cmim w=50u l=50u

.save v(SENSE) v(VSET) v(ABOVE) v(BELOW) v(AVIN)

.control
tran 0.5n 16u
let mid = v(avin)[0]/2
meas tran set12 avg v(VSET) from=3.8u to=7.9u
meas tran set10 avg v(VSET) from=11.3u to=15.4u

* static points, 1.2 V
meas tran ahr12 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=3.8u to=4.8u
meas tran ahf12 find v(SENSE) when v(ABOVE)=$&mid fall=1 from=4.8u to=6.8u
meas tran blr12 find v(SENSE) when v(BELOW)=$&mid rise=1 from=4.8u to=6.8u
meas tran blf12 find v(SENSE) when v(BELOW)=$&mid fall=1 from=6.8u to=7.8u

* on the load-step slope, 1.2 V
meas tran bls12 find v(SENSE) when v(BELOW)=$&mid rise=1 from=7.9u to=8u
meas tran ahs12 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=8.3u to=8.4u

* static points, 1.0 V
meas tran ahr10 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=11.3u to=12.3u
meas tran ahf10 find v(SENSE) when v(ABOVE)=$&mid fall=1 from=12.3u to=14.3u
meas tran blr10 find v(SENSE) when v(BELOW)=$&mid rise=1 from=12.3u to=14.3u
meas tran blf10 find v(SENSE) when v(BELOW)=$&mid fall=1 from=14.3u to=15.3u

* on the load-step slope, 1.0 V
meas tran bls10 find v(SENSE) when v(BELOW)=$&mid rise=1 from=15.4u to=15.5u
meas tran ahs10 find v(SENSE) when v(ABOVE)=$&mid rise=1 from=15.8u to=15.9u

* referred to the output, in mV from the setting (twice VSET)
let above_trip_mv_12 = 2e3*(ahr12 - set12)
let above_release_mv_12 = 2e3*(ahf12 - set12)
let below_trip_mv_12 = 2e3*(blr12 - set12)
let below_release_mv_12 = 2e3*(blf12 - set12)
let above_trip_slope_mv_12 = 2e3*(ahs12 - set12)
let below_trip_slope_mv_12 = 2e3*(bls12 - set12)
let above_trip_mv_10 = 2e3*(ahr10 - set10)
let above_release_mv_10 = 2e3*(ahf10 - set10)
let below_trip_mv_10 = 2e3*(blr10 - set10)
let below_release_mv_10 = 2e3*(blf10 - set10)
let above_trip_slope_mv_10 = 2e3*(ahs10 - set10)
let below_trip_slope_mv_10 = 2e3*(bls10 - set10)
let vset_v_12 = set12
let vset_v_10 = set10
print vset_v_12 above_trip_mv_12 above_release_mv_12 below_trip_mv_12 below_release_mv_12
print above_trip_slope_mv_12 below_trip_slope_mv_12
print vset_v_10 above_trip_mv_10 above_release_mv_10 below_trip_mv_10 below_release_mv_10
print above_trip_slope_mv_10 below_trip_slope_mv_10

* the worse setting of each
let above_trip_mv = min(above_trip_mv_12, above_trip_mv_10)
let below_trip_mv = max(below_trip_mv_12, below_trip_mv_10)
let above_trip_slope_mv = max(above_trip_slope_mv_12, above_trip_slope_mv_10)
let below_trip_slope_mv = min(below_trip_slope_mv_12, below_trip_slope_mv_10)
print above_trip_mv below_trip_mv above_trip_slope_mv below_trip_slope_mv
.endc
.end

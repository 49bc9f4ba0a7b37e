* sense_divider block bench: DC ratio and lag on a 10 ns droop

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/sense_divider.sp
.include ../../ip/window_comparator.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* sensed output with a 40 mV droop in 10 ns, through the sense line
VOUT src 0 pwl(0 1.2 50n 1.2 60n 1.16 150n 1.16 160n 1.2)
RLINE src vout_s 10

XDUT vout_s sense 0 sense_divider

* load: both window comparators as the window ADC connects them (SENSE on INP of
* ABOVE and on INN of BELOW, thresholds of the 1.2 V setting through 100 ohm), and
* the soft-start tracking switch, off
VHI hi_src 0 0.608333
RHI hi_src vhi 100
VLO lo_src 0 0.591667
RLO lo_src vlo 100
IIBA iba 0 10u
IIBB ibb 0 10u
XABOVE sense vhi above iba avin avin 0 window_comparator
XBELOW vlo sense below ibb avin avin 0 window_comparator
XCWA above 0 cparasitic c=20f
XCWB below 0 cparasitic c=20f
XSW sense 0 vref 0 sg13_hv_nmos w=2u l=0.6u
VREFSS vref 0 0.6

.save v(vout_s) v(sense)
.tran 20p 250n

.control
run
meas tran vo_dc avg v(vout_s) from=30n to=50n
meas tran vs_dc avg v(sense) from=30n to=50n
let ratio = vs_dc / vo_dc
let half = v(vout_s) / 2
meas tran t_in when half=0.59 fall=1
meas tran t_out when v(sense)=0.59 fall=1
meas tran t_in_r when half=0.59 rise=1
meas tran t_out_r when v(sense)=0.59 rise=1
let lag_fall = t_out - t_in
let lag_rise = t_out_r - t_in_r
let lag_ns = 1e9 * max(abs(lag_fall), abs(lag_rise))
let error = v(sense) - half
meas tran err_pk max error from=50n to=200n
meas tran err_min min error from=50n to=200n
let droop_error_mv = 1e3 * max(abs(err_pk), abs(err_min))
print ratio
print lag_ns
print droop_error_mv
.endc
.end

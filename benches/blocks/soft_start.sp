* soft_start block bench: tracking, ramp after BIAS_OK, tracking again

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/soft_start.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* VSET from the reference ladder tap (about 25k Thevenin)
VSET set_src 0 0.6
RSET set_src vset 25k

* SENSE from the sense divider (20k Thevenin), with the output at 0.9 V while unbiased
VSENSE sense_src 0 pwl(0 0 1.4u 0 1.45u 0.45)
RSENSE sense_src sense 20k

* enables through 100 ohm, 100 ps edges
VEN en_src 0 pwl(0 0 100n 0 100.1n {vdd})
REN en_src en_h 100
VOK ok_src 0 pwl(0 0 300n 0 300.1n {vdd} 1.5u {vdd} 1.5001u 0)
ROK ok_src bias_ok 100

XDUT vset sense en_h bias_ok vref avin 0 soft_start

* load: error amplifier input gate
XLOAD ld vref ls ls sg13_hv_pmos w=360u l=0.6u ng=36
VLS ls 0 1.34
VLD ld 0 0.5

.save v(vref) v(sense) v(set_src) i(VAVIN)
.tran 1n 2.2u

.control
run
meas tran iq_off avg i(VAVIN) from=20n to=90n
meas tran iq_on avg i(VAVIN) from=1.2u to=1.4u
meas tran vfinal avg v(set_src) from=1.3u to=1.4u
let v10 = 0.1 * vfinal
let v90 = 0.9 * vfinal
let v98 = 0.98 * vfinal
meas tran t10 when v(vref)=v10 rise=1 from=300n
meas tran t90 when v(vref)=v90 rise=1 from=300n
meas tran t98 when v(vref)=v98 rise=1 from=300n
let rise_ns = 1e9 * (t90 - t10)
let settle_2pct_ns = 1e9 * (t98 - 300.05e-9)
meas tran vtrk avg v(vref) from=2.1u to=2.2u
meas tran vsen avg v(sense) from=2.1u to=2.2u
let track_error_mv = 1e3 * (vtrk - vsen)
meas tran vref_end avg v(vref) from=1.3u to=1.4u
let final_v = vref_end
let iq_ua = 1e6 * abs(iq_on)
let off_na = 1e9 * abs(iq_off)
print final_v
print rise_ns
print settle_2pct_ns
print track_error_mv
print iq_ua
print off_na
.endc
.end

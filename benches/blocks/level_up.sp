* level_up block bench: delay and static current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/level_up.sp
.param vdd=3.3
.param vddl=1.2
.option method=gear reltol=1e-4

VAVIN AVIN 0 {vdd}
VVDDL VDDL 0 {vddl}

* 100 MHz clock, then held high and low
VIN INS 0 PWL(0 0 5n 0 5.1n {vddl} 10n {vddl} 10.1n 0 15n 0 15.1n {vddl} 20n {vddl} 20.1n 0
+ 25n 0 25.1n {vddl} 60n {vddl} 60.1n 0 100n 0)
RIN INS IN 100

XDUT IN OUT VDDL AVIN 0 level_up

* clock, pump and enable inputs of the 3.3 V blocks plus wire
XCL OUT 0 cparasitic c=50f

.save v(IN) v(OUT) v(AVIN) v(VDDL) i(VAVIN) i(VVDDL)

.control
tran 5p 100n
let in_mid = v(vddl)[0]/2
let out_mid = v(avin)[0]/2
meas tran rise_s trig v(IN) val=$&in_mid rise=2 targ v(OUT) val=$&out_mid rise=2
meas tran fall_s trig v(IN) val=$&in_mid fall=2 targ v(OUT) val=$&out_mid fall=2
let supply = -i(VAVIN) - i(VVDDL)
meas tran high_a avg supply from=45n to=60n
meas tran low_a avg supply from=85n to=100n
meas tran high_v find v(OUT) at=59n
meas tran low_v find v(OUT) at=99n

let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let static_na = max(abs(high_a), abs(low_a))*1e9
let out_high_v = high_v
let out_low_v = low_v
print delay_rise_ns delay_fall_ns static_na out_high_v out_low_v
.endc
.end

* reference_ladder block bench: tap voltages at both settings, VBG current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/reference_ladder.sp
.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN AVIN 0 {vdd}

* buffered bandgap
VBGS VBGS 0 1.2
RBG VBGS VBG 100

VEN ENS 0 PWL(0 0 10n 0 10.1n {vdd} 8u {vdd} 8.0001u 0)
REN ENS EN_H 100
VSEL SELS 0 PWL(0 {vdd} 4u {vdd} 4.0001u 0)
RSEL SELS VSEL_H 100

XDUT VBG VSEL_H EN_H VSET VHI VLO AVIN 0 reference_ladder

* comparator input gates on VHI and VLO (about 0.38 pF each), soft-start RC on VSET
XCHI VHI 0 cparasitic c=400f
XCLO VLO 0 cparasitic c=400f
XRSS VSET SS 0 rppd w=1u l=150u b=0
XCSS SS 0 cap_cmim w=50u l=50u

.save v(VSET) v(VHI) v(VLO) i(VBGS)

.control
tran 1n 30u
meas tran set12 avg v(VSET) from=3.8u to=4u
meas tran hi12 avg v(VHI) from=3.8u to=4u
meas tran lo12 avg v(VLO) from=3.8u to=4u
meas tran set10 avg v(VSET) from=7.8u to=8u
meas tran hi10 avg v(VHI) from=7.8u to=8u
meas tran lo10 avg v(VLO) from=7.8u to=8u
meas tran ion avg i(VBGS) from=3.8u to=4u
* read late: with the ladder off, the threshold and soft-start capacitors recharge
* toward VBG through it for some 20 us
meas tran ioff avg i(VBGS) from=29.5u to=30u
let vset_v_12 = set12
let vhi_v_12 = hi12
let vlo_v_12 = lo12
let vset_v_10 = set10
let vhi_v_10 = hi10
let vlo_v_10 = lo10
let ivbg_ua = -ion*1e6
let ivbg_off_na = abs(ioff)*1e9
print vset_v_12 vhi_v_12 vlo_v_12 vset_v_10 vhi_v_10 vlo_v_10 ivbg_ua ivbg_off_na
.endc
.end

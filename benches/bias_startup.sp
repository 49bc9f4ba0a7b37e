* bias_startup: enable to bias currents within 10% of final
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.sp
.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN AVIN 0 {vdd}

VEN ENS 0 PWL(0 0 100n 0 100.1n {vdd})
REN ENS EN_H 100

XDUT EN_H BIAS_OK IB1 IB2 IB3 IB4 IB5 IB6 AVIN 0 bias

* each pin sees a consumer's diode-connected PMOS, with an ammeter
VM1 IB1 L1 0
VM2 IB2 L2 0
VM3 IB3 L3 0
VM4 IB4 L4 0
VM5 IB5 L5 0
VM6 IB6 L6 0
XL1 L1 L1 AVIN AVIN sg13_hv_pmos w=4u l=1u
XL2 L2 L2 AVIN AVIN sg13_hv_pmos w=4u l=1u
XL3 L3 L3 AVIN AVIN sg13_hv_pmos w=4u l=1u
XL4 L4 L4 AVIN AVIN sg13_hv_pmos w=4u l=1u
XL5 L5 L5 AVIN AVIN sg13_hv_pmos w=4u l=1u
XL6 L6 L6 AVIN AVIN sg13_hv_pmos w=4u l=1u

* mirror gates and wiring at each consumer
XC1 L1 AVIN cparasitic c=150f
XC2 L2 AVIN cparasitic c=150f
XC3 L3 AVIN cparasitic c=150f
XC4 L4 AVIN cparasitic c=150f
XC5 L5 AVIN cparasitic c=150f
XC6 L6 AVIN cparasitic c=150f

.save v(EN_H) v(BIAS_OK) v(AVIN) i(VM1) i(VM2) i(VM3) i(VM4) i(VM5) i(VM6)

.control
tran 0.1n 600n
let mid = v(avin)[0]/2
meas tran en_s when v(EN_H)=$&mid rise=1
meas tran ok_s when v(BIAS_OK)=$&mid rise=1
let last_bad = 0
foreach k 1 2 3 4 5 6
  meas tran final_$k avg i(VM$k) from=500n to=600n
  let bad = abs(i(VM$k)/final_$k - 1) gt 0.1
  let last_bad = max(last_bad, vecmax(time*bad))
end
let ready_ns = (last_bad - en_s)*1e9
let bias_ok_ns = (ok_s - en_s)*1e9
print ready_ns bias_ok_ns
.endc
.end

* error_amplifier block bench: open-loop AC and output range into 2 pF

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/error_amplifier.sp

.param vdd=3.3
.option method=gear reltol=1e-4

VAVIN avin 0 {vdd}

* bias block sink
IBIAS ib 0 10u

* AC: INN closes a DC loop through 1 kH with the output held 0.6 V above it
VREF vref_src 0 0.6 ac 1
RREF vref_src inp 100
XAC inp inn out ib en_h avin 0 error_amplifier
LDC out_shift inn 1k
VSHIFT out out_shift 0.6
CAC inn 0 1
CLOAD out 0 2p
VEN en_h 0 {vdd}

.control
save v(out) v(inp) i(VAVIN)
op
let iq_op_ua = -1e6 * i(VAVIN)
ac dec 40 1k 2g
let gain = db(v(out) / v(inp))
let ph = 180 / pi * cph(v(out) / v(inp))
meas ac gain_db find gain at=1k
meas ac f0db when gain=0
meas ac ph0db find ph when gain=0
let gbw_mhz = f0db / 1e6
let pm_deg = 180 + ph0db
print gain_db gbw_mhz pm_deg
.endc
.end

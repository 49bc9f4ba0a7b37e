* current_pump from enable, against the same pump enabled from its operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/bias.sp
.include ../../ip/current_pump.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* Each pump has its own supplies, bias block and output, so that neither one's pulses reach the
* other. The reference is enabled throughout, so it starts at its operating point.
.subckt pump_bench EN_H COK SRC SNK IP vdd=3.3
VIN board 0 {vdd}
VIAV board AVIN 0
LPV board pvx 0.1n
RPV pvx PVIN 5m
CPADV pvx 0 1p
LPG 0 pgx 0.1n
RPG pgx PGND 5m
CPADG pgx 0 1p
CDV PVIN PGND 5n

* the bias block's other outputs sink from AVIN, as their consumers' diodes hold them near it
XBIAS EN_H BIAS_OK AVIN AVIN AVIN AVIN IB AVIN AVIN 0 bias
XPUMP SRC SNK COK EN_H IB PUMP AVIN 0 PVIN PGND current_pump

* output: 1 nH into the bench's 1.2 V node
LO PUMP IP 1n
.ends pump_bench

* EN_H at 100 ns, and CLK_OK two clock cycles later, as the clock monitor gives them
VEN ens 0 pwl(0 0 100n 0 100.1n {vdd})
REN ens EN_H 100
VCOK coks 0 pwl(0 0 120n 0 120.1n {vdd})
RCOK coks COK 100
VON ons 0 {vdd}
RON ons ON 100

* 20 ns source and sink pulses 1 and 2 us after EN, from level shifters (100 ohm, 100 ps)
VSRC srcs 0 pwl(0 0 1.1u 0 1.1001u {vdd} 1.12u {vdd} 1.1201u 0 2.1u 0 2.1001u {vdd} 2.12u {vdd} 2.1201u 0)
RSRC srcs SRC 100
VSNK snks 0 pwl(0 0 1.2u 0 1.2001u {vdd} 1.22u {vdd} 1.2201u 0 2.2u 0 2.2001u {vdd} 2.22u {vdd} 2.2201u 0)
RSNK snks SNK 100

* each output held at 1.2 V by 1 uF, with an ammeter
XWAKE EN_H COK SRC SNK IP_WAKE pump_bench vdd={vdd}
XREF ON ON SRC SNK IP_REF pump_bench vdd={vdd}
VMWAKE IP_WAKE OUT_WAKE 0
VMREF IP_REF OUT_REF 0
CWAKE OUT_WAKE 0 1u
RWAKE OUT_WAKE vref 1
CREF OUT_REF 0 1u
RREF OUT_REF vref 1
VREF vref 0 1.2

.control
save i(VMWAKE) i(VMREF)
tran 1n 2.3u

* each current is the average of a pulse's last 5 ns
let wake = i(VMWAKE)
let ref = i(VMREF)
meas tran src_1 avg wake from=1.115u to=1.12u
meas tran snk_1 avg wake from=1.215u to=1.22u
meas tran src_2 avg wake from=2.115u to=2.12u
meas tran snk_2 avg wake from=2.215u to=2.22u
meas tran src_ref avg ref from=1.115u to=1.12u
meas tran snk_ref avg ref from=1.215u to=1.22u
let src_1us_ma = src_1*1000
let snk_1us_ma = -snk_1*1000
let src_2us_ma = src_2*1000
let snk_2us_ma = -snk_2*1000
let src_settled_ma = src_ref*1000
let snk_settled_ma = -snk_ref*1000
let src_ready_pct = 100*src_1/src_ref
let snk_ready_pct = 100*snk_1/snk_ref
print src_1us_ma snk_1us_ma src_2us_ma snk_2us_ma src_settled_ma snk_settled_ma src_ready_pct snk_ready_pct
.endc
.end

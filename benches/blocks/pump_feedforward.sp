* pump_feedforward block bench: current into FB with each pump enabled and with both idle
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/pump_feedforward.sp
.param vdd=3.3
.option method=gear reltol=1e-4

* FB is the error amplifier's virtual ground at VREF, VOUT_S the regulated 1.2 V output
VFB FBS 0 0.6
RFB FBS FB 100
VOUT VOS 0 1.2
ROUT VOS VOUT_S 100

* both idle, then the source pump, then the sink pump, as level_up drives them
VSRC SRCS 0 PWL(0 0 100n 0 100.5n {vdd} 200n {vdd} 200.5n 0)
RSRC SRCS SRC_EN_H 100
VSNK SNKS 0 PWL(0 0 250n 0 250.5n {vdd} 350n {vdd} 350.5n 0)
RSNK SNKS SNK_EN_H 100

XDUT SRC_EN_H SNK_EN_H VOUT_S FB 0 pump_feedforward

.save v(FB) i(VFB)

.control
tran 0.5n 400n
* i(VFB) flows into the source's positive terminal: negative while FB sinks, positive while fed
meas tran idle_a avg i(VFB) from=50n to=100n
meas tran src_a avg i(VFB) from=150n to=200n
meas tran snk_a avg i(VFB) from=300n to=350n

* current taken from FB while the source pump is on, and fed into FB while the sink pump is on
let src_ua = -src_a*1e6
let snk_ua = snk_a*1e6
let idle_na = abs(idle_a)*1e9
print src_ua snk_ua idle_na
.endc
.end

* pwm_comparator: cross-coupled-load comparator, PMOS input, alpha 0.5

.subckt pwm_comparator INP INN OUT IB EN_H AVIN AGND

* enable, output parked high (pulse ended) while disabled
XMENP enb EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum, rated length
XMENN enb EN_H AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFB IB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFA a enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFC b enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFO single EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u

* bias
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference
XMTAIL tail IB AVIN AVIN sg13_hv_pmos w=80u l=1u ng=8 ; 200 uA, 1 ns at 0.1 V/ns

* input pair in its own well, for headroom at a 1.7 V input and 3.0 V supply
XM1 a INP tail tail sg13_hv_pmos w=16u l=0.4u ng=2 ; small, for the load node and EAO kickback
XM2 b INN tail tail sg13_hv_pmos w=16u l=0.4u ng=2

* cross-coupled load, alpha = (W/L)5 / (W/L)3 = 0.5
* At 0.75 the idle node collapses far below threshold between ramps and the
* delay grew to 1.5 ns, so we give up half the positive-feedback gain.
XM3 a a AGND AGND sg13_hv_nmos w=6u l=0.45u
XM4 b b AGND AGND sg13_hv_nmos w=6u l=0.45u
XM5 a b AGND AGND sg13_hv_nmos w=3u l=0.45u
XM6 b a AGND AGND sg13_hv_nmos w=3u l=0.45u

* differential to single-ended
XM9 pm b AGND AGND sg13_hv_nmos w=5u l=0.45u ; 5/6 of the diode, about 60 uA per branch
XM10 pm pm AVIN AVIN sg13_hv_pmos w=10u l=0.4u
XM11 single pm AVIN AVIN sg13_hv_pmos w=10u l=0.4u
XM12 single a AGND AGND sg13_hv_nmos w=5u l=0.45u

* output inverters
* Short lengths in the signal path throughout, because the delay sets the
* smallest duty step the loop sees.
XMI1N sb single AGND AGND sg13_hv_nmos w=1u l=0.45u
XMI1P sb single AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XMI2N OUT sb AGND AGND sg13_hv_nmos w=2u l=0.45u
XMI2P OUT sb AVIN AVIN sg13_hv_pmos w=4u l=0.4u

.ends pwm_comparator

* error_amplifier: PMOS-input folded cascode

.subckt error_amplifier INP INN OUT IB EN_H AVIN AGND

* enable
XMENP enb EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum, rated length
XMENN enb EN_H AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFP IB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFC vbpc EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFN vbn enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFK vbnc enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFO OUT enb AGND AGND sg13_hv_nmos w=2u l=0.6u ; holds EAO at zero duty

* bias
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference
XMPN vbn IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 1:1 bias branches
XMPK vbnc IB AVIN AVIN sg13_hv_pmos w=4u l=1u
XMNB vbn vbn AGND AGND sg13_hv_nmos w=3u l=2u ; 1/32 of the sinks
XMNK vbnc vbnc AGND AGND sg13_hv_nmos w=1u l=2.3u ; sets the fold nodes near 0.4 V
XMNP vbpc vbn AGND AGND sg13_hv_nmos w=3u l=2u
XMPC vbpc vbpc AVIN AVIN sg13_hv_pmos w=1u l=1.3u ; keeps the load mirror out of triode

* input pair and tail
* The input pair sits in its own well tied to the tail, so body effect does not
* eat the headroom at 3.0 V.
XMTAIL tail IB AVIN AVIN sg13_hv_pmos w=208u l=1u ng=16 ; 520 uA, most of the 0.7 mA
XM1 fold1 INP tail tail sg13_hv_pmos w=360u l=0.6u ng=36 ; 2.6 mS for 200 MHz into 2 pF, 0.6 um for offset
XM2 fold2 INN tail tail sg13_hv_pmos w=360u l=0.6u ng=36

* folding sinks and NMOS cascodes
XM3 fold1 vbn AGND AGND sg13_hv_nmos w=96u l=2u ng=8 ; 320 uA, long for offset, wide for output swing
XM4 fold2 vbn AGND AGND sg13_hv_nmos w=96u l=2u ng=8
XM5 mir vbnc fold1 AGND sg13_hv_nmos w=20u l=0.5u ng=2 ; short for the fold-node pole
XM6 OUT vbnc fold2 AGND sg13_hv_nmos w=20u l=0.5u ng=2

* PMOS cascode load mirror
XM7 src1 mir AVIN AVIN sg13_hv_pmos w=10u l=0.5u ; 60 uA, small for the mirror pole
XM8 src2 mir AVIN AVIN sg13_hv_pmos w=10u l=0.5u
XM9 mir vbpc src1 AVIN sg13_hv_pmos w=20u l=0.5u ng=2 ; gain above 60 dB with XM5
XM10 OUT vbpc src2 AVIN sg13_hv_pmos w=20u l=0.5u ng=2

.ends error_amplifier

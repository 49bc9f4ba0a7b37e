* error_amplifier: PMOS-input folded cascode

.subckt error_amplifier INP INN OUT IB EN_H AVIN AGND

* enable
XMENP enb EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMENN enb EN_H AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFP IB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFC vbpc EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFN vbn enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFK vbnc enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFO OUT enb AGND AGND sg13_hv_nmos w=2u l=0.6u ; holds EAO at zero duty

* bias
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference
XMPN vbn IB AVIN AVIN sg13_hv_pmos w=4u l=1u
XMPK vbnc IB AVIN AVIN sg13_hv_pmos w=4u l=1u
XMNB vbn vbn AGND AGND sg13_hv_nmos w=2u l=1u
XMNK vbnc vbnc AGND AGND sg13_hv_nmos w=1u l=6u ; sets the fold nodes near 0.35 V
XMNP vbpc vbn AGND AGND sg13_hv_nmos w=2u l=1u
XMPC vbpc vbpc AVIN AVIN sg13_hv_pmos w=1u l=3u ; keeps the load mirror out of triode

* input pair and tail
XMTAIL tail IB AVIN AVIN sg13_hv_pmos w=160u l=1u ng=16 ; 400 uA
XM1 fold1 INP tail AVIN sg13_hv_pmos w=96u l=0.5u ng=8 ; 2.5 mS for 200 MHz into 2 pF
XM2 fold2 INN tail AVIN sg13_hv_pmos w=96u l=0.5u ng=8

* folding sinks and NMOS cascodes
XM3 fold1 vbn AGND AGND sg13_hv_nmos w=60u l=1u ng=6 ; 300 uA
XM4 fold2 vbn AGND AGND sg13_hv_nmos w=60u l=1u ng=6
XM5 mir vbnc fold1 AGND sg13_hv_nmos w=20u l=0.5u ng=2
XM6 OUT vbnc fold2 AGND sg13_hv_nmos w=20u l=0.5u ng=2

* PMOS cascode load mirror
XM7 src1 mir AVIN AVIN sg13_hv_pmos w=40u l=1u ng=4 ; 100 uA
XM8 src2 mir AVIN AVIN sg13_hv_pmos w=40u l=1u ng=4
XM9 mir vbpc src1 AVIN sg13_hv_pmos w=20u l=0.5u ng=2
XM10 OUT vbpc src2 AVIN sg13_hv_pmos w=20u l=0.5u ng=2

.ends error_amplifier

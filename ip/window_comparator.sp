* window_comparator: PMOS-input comparator with cross-coupled load hysteresis
.subckt window_comparator INP INN OUT IB EN_H AVIN AGND

* enable
XMEP ENB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMEN ENB EN_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFFB PB ENB AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u
XMOFF1 N1 ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFF2 N2 ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFF3 OUT1 EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u

* bias mirror
XMPB PB PB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference diode
XMPT TAIL PB AVIN AVIN sg13_hv_pmos w=32u l=1u ng=8 ; 80 uA tail

* input pair
XMP1 N1 INP TAIL AVIN sg13_hv_pmos w=40u l=2u ng=4 ; 80 um2 for 0.7 mV pair sigma
XMP2 N2 INN TAIL AVIN sg13_hv_pmos w=40u l=2u ng=4

* cross-coupled load
XMN3 N1 N1 AGND AGND sg13_hv_nmos w=6u l=2u ng=2
XMN4 N2 N2 AGND AGND sg13_hv_nmos w=6u l=2u ng=2
XMN5 N1 N2 AGND AGND sg13_hv_nmos w=6.4u l=2u ng=2 ; alpha 1.07 sets the hysteresis
XMN6 N2 N1 AGND AGND sg13_hv_nmos w=6.4u l=2u ng=2

* second stage
XMN7 A N1 AGND AGND sg13_hv_nmos w=3u l=2u
XMN8 OUT1 N2 AGND AGND sg13_hv_nmos w=3u l=2u
XMP9 A A AVIN AVIN sg13_hv_pmos w=6u l=0.5u
XMP10 OUT1 A AVIN AVIN sg13_hv_pmos w=6u l=0.5u

* output buffer
XMI1P O2 OUT1 AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMI1N O2 OUT1 AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMI2P O3 O2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMI2N O3 O2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMI3P OUT O3 AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMI3N OUT O3 AGND AGND sg13_hv_nmos w=2u l=0.6u
.ends window_comparator

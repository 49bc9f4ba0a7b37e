* window_comparator: PMOS-input comparator with output-steered hysteresis
.subckt window_comparator INP INN OUT IB EN_H AVIN AGND

* enable
XMEP ENB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMEN ENB EN_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFFB IB EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u ; off switches, minimum
XMOFF3 OUT1 ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFF4 VNH ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* bias mirror
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference diode
XMPT1 TAIL1 IB AVIN AVIN sg13_hv_pmos w=32u l=1u ng=8 ; 80 uA sets the preamplifier bandwidth
XMPT2 TAIL2 IB AVIN AVIN sg13_hv_pmos w=16u l=1u ng=4 ; 40 uA
XMPH VNH IB AVIN AVIN sg13_hv_pmos w=0.48u l=2u ; about 0.55 uA for a 4.2 mV band
XMNHB VNH VNH AGND AGND sg13_hv_nmos w=0.5u l=2u ; long for matching to XMNH

* preamplifier
XMP1 C1 INP TAIL1 AVIN sg13_hv_pmos w=80u l=1u ng=8 ; 80 um2 for 0.7 mV pair sigma
XMP2 C2 INN TAIL1 AVIN sg13_hv_pmos w=80u l=1u ng=8
XMC1 N1 AGND C1 C1 sg13_hv_pmos w=10u l=0.4u ng=2 ; cascode, bulk at source, hides the pair drains from N1
XMC2 N2 AGND C2 C2 sg13_hv_pmos w=10u l=0.4u ng=2
XR1 N1 AGND AGND rppd w=1u l=57.8u b=0 ; 15 kohm, 0.6 V at 40 uA, gain near 6
XR2 N2 AGND AGND rppd w=1u l=57.8u b=0

* hysteresis: the output steers a small sink onto the losing side
XMNH HS VNH AGND AGND sg13_hv_nmos w=0.5u l=2u ; mirrors XMNHB
XMSW1 N1 OUT HS AGND sg13_hv_nmos w=0.5u l=0.6u ; minimum switch
XMSW2 N2 O2 HS AGND sg13_hv_nmos w=0.5u l=0.6u

* second stage, rppd loads because NMOS loads this small would add 1.5 mV of offset
XMP11 M1 N1 TAIL2 AVIN sg13_hv_pmos w=6u l=0.4u ng=2 ; small for speed, offset divided by the preamplifier gain of 6
XMP12 M2 N2 TAIL2 AVIN sg13_hv_pmos w=6u l=0.4u ng=2
XR3 M1 AGND AGND rppd w=1u l=173.8u b=0 ; 45 kohm, 0.9 V at 20 uA
XR4 M2 AGND AGND rppd w=1u l=173.8u b=0

* single-ended output
XMN17 A M1 AGND AGND sg13_hv_nmos w=1u l=0.45u ; about 10 uA per branch at 0.9 V
XMN18 OUT1 M2 AGND AGND sg13_hv_nmos w=1u l=0.45u
XMP19 A A AVIN AVIN sg13_hv_pmos w=1.5u l=0.4u ; shortest lengths for speed
XMP20 OUT1 A AVIN AVIN sg13_hv_pmos w=1.3u l=0.4u ; skewed to null the offset from unequal drain voltages

* output
XMI1P O2 OUT1 AVIN AVIN sg13_hv_pmos w=1u l=0.4u ; small load on OUT1
XMI1N O2 OUT1 AGND AGND sg13_hv_nmos w=0.5u l=0.45u
XMI2P OUT O2 AVIN AVIN sg13_hv_pmos w=2u l=0.4u ; drives level_down and wiring
XMI2N OUT O2 AGND AGND sg13_hv_nmos w=1u l=0.45u
.ends window_comparator

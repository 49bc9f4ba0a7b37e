* window_comparator: three-stage continuous-time comparator with release-side hysteresis
.subckt window_comparator INP INN OUT IB EN_H AVIN AGND

* disable
XMOFF IB EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u ; holds every PMOS tail off
XMEP ENB EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u ; minimum logic
XMEN ENB EN_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMDIS OUT1 ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; OUT1 would float with the mirror off

* bias mirror
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference diode
XMT1 TAIL1 IB AVIN AVIN sg13_hv_pmos w=25u l=1u ng=5 ; 62 uA, the input stage sets the delay
XMT3 TAIL3 IB AVIN AVIN sg13_hv_pmos w=15u l=1u ng=3 ; 37 uA

* input stage
* The pair is long because the kit's length mismatch, not the area, dominates its
* offset at 0.5 um. The cascodes keep their bulk on AVIN, so the body effect lifts
* their sources to about 1.5 V, the headroom that N1 and N2 need.
XMP1 C1 INP TAIL1 AVIN sg13_hv_pmos w=200u l=0.8u ng=20 ; 160 um2, 380 fF at each input
XMP2 C2 INN TAIL1 AVIN sg13_hv_pmos w=200u l=0.8u ng=20
XMC1 N1 AGND C1 AVIN sg13_hv_pmos w=6.7u l=0.4u ; cascode, hides the pair drains from N1
XMC2 N2 AGND C2 AVIN sg13_hv_pmos w=6.7u l=0.4u
XR1 N1 K AGND rppd w=1u l=64.6u b=0 ; 16.8 kohm, gain about 8
XR2 N2 K AGND rppd w=1u l=64.6u b=0
XMK K K AGND AGND sg13_hv_nmos w=70u l=0.5u ng=7 ; lifts N1 and N2 to 1.2 V for the NMOS stage

* second stage
XMT2 S2 K AGND AGND sg13_hv_nmos w=40u l=0.5u ng=4 ; 36 uA, mirrors the input stage current
XMQ1 M1 N1 S2 AGND sg13_hv_nmos w=13u l=0.45u ; second to the pair in offset, wider costs delay
XMQ2 M2 N2 S2 AGND sg13_hv_nmos w=13u l=0.45u
XR3 M1 KP AGND rppd w=1u l=88.9u b=0 ; 23 kohm, gain about 5
XR4 M2 KP AGND rppd w=1u l=88.9u b=0
XMKP KP KP AVIN AVIN sg13_hv_pmos w=8.2u l=0.8u ; M1 and M2 follow AVIN, so TAIL3 keeps its headroom

* positive feedback
* Each second-stage output kicks the opposite input-stage node, so a decision
* regenerates once it has started. The loop gain stays below one at ss_cold,
* where a larger pair of capacitors made the comparator bistable.
XCF1 M1 N2 cap_cmim w=4u l=4u ; 24 fF
XCF2 M2 N1 cap_cmim w=4u l=4u

* third stage to one side
XMS1 D1 M1 TAIL3 AVIN sg13_hv_pmos w=1.64u l=0.4u ; small, its offset is divided by 40
XMS2 OUT1 M2 TAIL3 AVIN sg13_hv_pmos w=1.64u l=0.4u
XMD1 D1 D1 AGND AGND sg13_hv_nmos w=0.5u l=1.64u ; long for a small load on OUT1
XMD2 OUT1 D1 AGND AGND sg13_hv_nmos w=0.5u l=1.64u

* output
XMI1P O2 OUT1 AVIN AVIN sg13_hv_pmos w=0.48u l=0.4u ; threshold near the mirror level
XMI1N O2 OUT1 AGND AGND sg13_hv_nmos w=0.3u l=0.45u
XMI2P OUT O2 AVIN AVIN sg13_hv_pmos w=2u l=0.4u ; drives level_down and wiring
XMI2N OUT O2 AGND AGND sg13_hv_nmos w=1u l=0.45u

* hysteresis: about 2 uA into N2 while OUT is high, nothing while it is low
XMH N2 IB OUT AVIN sg13_hv_pmos w=0.3u l=0.6u
.ends window_comparator

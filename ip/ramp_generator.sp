* ramp_generator: clock-reset ramp from a 0.8 V floor, slope proportional to AVIN

.subckt ramp_generator CLK_H EN_H RAMP IB AVIN AGND

* enable
XMENP enb EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum, rated length
XMENN enb EN_H AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFB IB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFR pref EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMOFFN nb enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFG gate enb AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFO RAMP enb AGND AGND sg13_hv_nmos w=1u l=0.6u

* divider tap at AVIN/2, two equal rppd legs
XRDA AVIN tap AGND rppd w=0.5u l=316u b=0 ; 165k
XRDB tap dbot AGND rppd w=0.5u l=316u b=0 ; 165k
XMNEN dbot EN_H AGND AGND sg13_hv_nmos w=1u l=0.6u

* OTA bias from IB
XMPB IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ; 10 uA reference
XMPN nb IB AVIN AVIN sg13_hv_pmos w=2u l=1u ; 5 uA
XMNB nb nb AGND AGND sg13_hv_nmos w=1u l=1u
XMOT otail nb AGND AGND sg13_hv_nmos w=2u l=1u ; 10 uA tail

* charging current (AVIN/2) / XRV
* The OTA holds the follower source at the tap, so the current is proportional
* to AVIN with no VGS in it and moves only with the R*C product. The tap sits
* at AVIN/2 so that the NMOS-input OTA can drive the follower gate above it.
XMOA oa tap otail AGND sg13_hv_nmos w=4u l=1u
XMOB gate follow otail AGND sg13_hv_nmos w=4u l=1u
XMOL oa oa AVIN AVIN sg13_hv_pmos w=4u l=1u
XMOM gate oa AVIN AVIN sg13_hv_pmos w=4u l=1u
XMNF1 pref gate follow AGND sg13_hv_nmos w=20u l=1u ng=2 ; wide, for OTA headroom at 3.0 V
XRV follow AGND AGND rppd w=0.5u l=145.5u b=0 ; 75k, 22 uA at 3.3 V
XMPR pref pref AVIN AVIN sg13_hv_pmos w=10u l=1u
XMPO RAMP pref AVIN AVIN sg13_hv_pmos w=20u l=1u ng=2 ; 2x, sets AVIN/3.6 in 9 ns

* ramp capacitor returns to the floor, so the reset moves no charge into it
XCR RAMP floor cap_cmim w=16.3u l=16.3u ; 0.4 pF
XMNF floor floor AGND AGND sg13_hv_nmos w=8u l=0.6u ; 0.8 V at 44 uA
XCF floor AGND cap_cmim w=26u l=26u ; 1 pF

* reset switch
XMRST RAMP pulse floor AGND sg13_hv_nmos w=16u l=0.45u ng=4 ; 0.12 ns with 0.45 pF

* one-shot on the rising clock edge, held static while disabled
* Short lengths here, because the pulse width must stay close to the driver's
* own one-shot that sets the PWM latch.
XMG1A d1 CLK_H g1 AGND sg13_hv_nmos w=1u l=0.45u
XMG1B g1 EN_H AGND AGND sg13_hv_nmos w=1u l=0.45u
XMG1C d1 CLK_H AVIN AVIN sg13_hv_pmos w=1u l=0.4u
XMG1D d1 EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.4u
XRD d1 d2 AGND rppd w=0.5u l=36u b=0 ; 19k
XCD d2 AGND cap_cmim w=4u l=4u ; 24 fF, 1 ns pulse with the 19k
XMI2N d3 d2 AGND AGND sg13_hv_nmos w=0.5u l=0.45u ; narrow, little crowbar on the slow RC edge
XMI2P d3 d2 AVIN AVIN sg13_hv_pmos w=0.5u l=0.4u
XMI3N d4 d3 AGND AGND sg13_hv_nmos w=1u l=0.45u
XMI3P d4 d3 AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XMNA1 pulse_b CLK_H na1 AGND sg13_hv_nmos w=3u l=0.45u
XMNA2 na1 d4 na2 AGND sg13_hv_nmos w=3u l=0.45u
XMNA3 na2 EN_H AGND AGND sg13_hv_nmos w=3u l=0.45u
XMPA1 pulse_b CLK_H AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XMPA2 pulse_b d4 AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XMPA3 pulse_b EN_H AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XMI4N pulse pulse_b AGND AGND sg13_hv_nmos w=3u l=0.45u ; drives the 16 um reset gate
XMI4P pulse pulse_b AVIN AVIN sg13_hv_pmos w=6u l=0.4u

.ends ramp_generator

* reference_ladder: rppd divider of VBG with the setting and window taps
.subckt reference_ladder VBG VSEL_H EN_H VSET VHI VLO AVIN AGND

* 144 units of 1033.3 ohm (w=2u, 7.726 um) from VBG to ground, about 8 uA, so
* one unit is 8.33 mV at SENSE and 16.7 mV at the output. Each run between taps
* is one device of n units less one contact pair (129.22 ohm/um, 35 ohm), so
* the taps fall on whole units: 59, 60, 61 (1.0 V) and 71, 72, 73 (1.2 V).
XRT VBG T73 AGND rppd w=2u l=566.72u b=0 ; 71 units less the 100 ohm feed of VBG
XR73 T73 T72 AGND rppd w=2u l=7.726u b=0 ; 1 unit
XR72 T72 T71 AGND rppd w=2u l=7.726u b=0
XR71 T71 T61 AGND rppd w=2u l=79.697u b=0 ; 10 units
XR61 T61 T60 AGND rppd w=2u l=7.726u b=0
XR60 T60 T59 AGND rppd w=2u l=7.726u b=0
XRB T59 BOT AGND rppd w=2u l=470.76u b=0 ; 59 units less the switch

* enable switch, about 100 ohm at 3.3 V
XMEN BOT EN_H AGND AGND sg13_hv_nmos w=20u l=0.45u ng=4 ; counted in XRB

* setting select
XMSP VSELB VSEL_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMSN VSELB VSEL_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* tap switches
XMH12 VHI VSEL_H T73 AGND sg13_hv_nmos w=1u l=0.45u ; carries only gate and soft-start current
XMS12 VSET VSEL_H T72 AGND sg13_hv_nmos w=1u l=0.45u
XML12 VLO VSEL_H T71 AGND sg13_hv_nmos w=1u l=0.45u
XMH10 VHI VSELB T61 AGND sg13_hv_nmos w=1u l=0.45u
XMS10 VSET VSELB T60 AGND sg13_hv_nmos w=1u l=0.45u
XML10 VLO VSELB T59 AGND sg13_hv_nmos w=1u l=0.45u

* threshold filters against comparator kickback
XCHI VHI AGND cap_cmim w=44.7u l=44.7u ; 3.0 pF
XCLO VLO AGND cap_cmim w=44.7u l=44.7u
.ends reference_ladder

* reference_ladder: rppd divider of VBG with the setting and window taps
.subckt reference_ladder VBG VSEL_H EN_H VSET VHI VLO AVIN AGND

* 96 units of 1550 ohm from VBG to ground, about 8 uA. Each length below is
* n units less one contact pair (129.22 ohm/um and 35 ohm for w=2u), so the
* taps fall on whole units: 39, 40, 41 (1.0 V) and 47, 48, 49 (1.2 V).
XRT1 VBG R84 AGND rppd w=2u l=130.67u b=0 ; 11 units less the 100 ohm feed of VBG
XRT2 R84 R72 AGND rppd w=2u l=143.67u b=0 ; 12 units
XRT3 R72 R60 AGND rppd w=2u l=143.67u b=0
XRT4 R60 T49 AGND rppd w=2u l=143.67u b=0
XR49 T49 T48 AGND rppd w=2u l=11.724u b=0 ; 1 unit
XR48 T48 T47 AGND rppd w=2u l=11.724u b=0
XR47 T47 T41 AGND rppd w=2u l=71.699u b=0 ; 6 units
XR41 T41 T40 AGND rppd w=2u l=11.724u b=0
XR40 T40 T39 AGND rppd w=2u l=11.724u b=0
XRB1 T39 R27 AGND rppd w=2u l=143.67u b=0
XRB2 R27 R15 AGND rppd w=2u l=143.67u b=0
XRB3 R15 R3 AGND rppd w=2u l=143.67u b=0
XRB4 R3 BOT AGND rppd w=2u l=34.94u b=0 ; 3 units less the switch

* enable switch, about 100 ohm at 3.3 V
XMEN BOT EN_H AGND AGND sg13_hv_nmos w=20u l=0.45u ng=4 ; counted in XRB4

* setting select
XMSP VSELB VSEL_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMSN VSELB VSEL_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* tap switches
XMH12 VHI VSEL_H T49 AGND sg13_hv_nmos w=1u l=0.45u ; carries only gate and soft-start current
XMS12 VSET VSEL_H T48 AGND sg13_hv_nmos w=1u l=0.45u
XML12 VLO VSEL_H T47 AGND sg13_hv_nmos w=1u l=0.45u
XMH10 VHI VSELB T41 AGND sg13_hv_nmos w=1u l=0.45u
XMS10 VSET VSELB T40 AGND sg13_hv_nmos w=1u l=0.45u
XML10 VLO VSELB T39 AGND sg13_hv_nmos w=1u l=0.45u

* threshold filters against comparator kickback
XCHI VHI AGND cap_cmim w=18.3u l=18.3u ; 0.5 pF
XCLO VLO AGND cap_cmim w=18.3u l=18.3u
.ends reference_ladder

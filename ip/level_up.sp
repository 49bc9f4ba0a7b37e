* level_up: VDDL logic to AVIN logic, non-inverting
.subckt level_up IN OUT VDDL AVIN AGND

* VDDL input buffer
XMI1P INB IN VDDL VDDL sg13_lv_pmos w=2u l=0.13u
XMI1N INB IN AGND AGND sg13_lv_nmos w=1u l=0.13u
XMI2P INBUF INB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
XMI2N INBUF INB AGND AGND sg13_lv_nmos w=1u l=0.13u

* hv pull-downs driven at VDDL level
XMNA QB INBUF AGND AGND sg13_hv_nmos w=8u l=0.45u ng=4 ; wins at 1.08 V gate drive, ss_cold
XMNB Q INB AGND AGND sg13_hv_nmos w=8u l=0.45u ng=4

* AVIN latch
XMPA QB Q AVIN AVIN sg13_hv_pmos w=1.5u l=0.5u
XMPB Q QB AVIN AVIN sg13_hv_pmos w=1.5u l=0.5u

* output buffer
XMO1P QI Q AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMO1N QI Q AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMO2P OUT QI AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMO2N OUT QI AGND AGND sg13_hv_nmos w=2u l=0.6u
.ends level_up

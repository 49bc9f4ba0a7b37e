* level_up: VDDL logic to AVIN logic, non-inverting
.subckt level_up IN OUT VDDL AVIN AGND

* VDDL input buffer
XMI1P INB IN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ; drives the 8 um pull-down
XMI1N INB IN AGND AGND sg13_lv_nmos w=1u l=0.13u
XMI2P INBUF INB VDDL VDDL sg13_lv_pmos w=2u l=0.13u
XMI2N INBUF INB AGND AGND sg13_lv_nmos w=1u l=0.13u

* hv pull-downs driven at VDDL level
XMNA QB INBUF AGND AGND sg13_hv_nmos w=8u l=0.45u ng=4 ; wins at 1.08 V gate drive, ss_cold
XMNB Q INB AGND AGND sg13_hv_nmos w=8u l=0.45u ng=4

* AVIN latch
XMPA QB Q AVIN AVIN sg13_hv_pmos w=1.5u l=0.5u ; loses to XMNA at ss_cold
XMPB Q QB AVIN AVIN sg13_hv_pmos w=1.5u l=0.5u

* output buffer
XMO1P OUT QB AVIN AVIN sg13_hv_pmos w=3u l=0.4u ; driven from QB, the node pulled down first on a rising edge
XMO1N OUT QB AGND AGND sg13_hv_nmos w=1.5u l=0.45u ; 50 fF in about 0.2 ns
.ends level_up

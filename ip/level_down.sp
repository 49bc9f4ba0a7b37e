* level_down: AVIN logic to VDDL logic, non-inverting
.subckt level_down IN OUT AVIN VDDL AGND

* input inverter
XMIP INB IN AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMIN INB IN AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* pull-downs see only VDDL on their drains
XMNA QB IN AGND AGND sg13_hv_nmos w=2u l=0.45u ; 3x the lv PMOS at ff_cold
XMNB Q INB AGND AGND sg13_hv_nmos w=2u l=0.45u

* VDDL latch
XMPA QB Q VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ; weak enough to lose to XMNA
XMPB Q QB VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u

* output buffer
XMO1P QI Q VDDL VDDL sg13_lv_pmos w=1u l=0.13u ; small load on Q
XMO1N QI Q AGND AGND sg13_lv_nmos w=0.5u l=0.13u
XMO2P OUT QI VDDL VDDL sg13_lv_pmos w=2u l=0.13u ; drives a standard-cell input
XMO2N OUT QI AGND AGND sg13_lv_nmos w=1u l=0.13u
.ends level_down

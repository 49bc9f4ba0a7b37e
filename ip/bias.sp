* bias: constant-gm current reference with start-up and ready flag
.subckt bias EN_H BIAS_OK IB_EA IB_PWM IB_WIN_A IB_WIN_B IB_PUMP IB_RAMP AVIN AGND

* enable
XMEP ENB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMEN ENB EN_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFFP PB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; off switches, minimum
XMOFFN NB ENB AGND AGND sg13_hv_nmos w=1u l=0.6u
XMOFFX SU ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMOFFY RDY EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u

* constant-gm core
XMP1 PB PB AVIN AVIN sg13_hv_pmos w=4u l=2u ; long for mirror accuracy
XMP2 NB PB AVIN AVIN sg13_hv_pmos w=4u l=2u
XMN1 NB NB AGND AGND sg13_hv_nmos w=4u l=2u ; long, the outputs copy it at 2.3 V drain
XMN2 PB NB RS AGND sg13_hv_nmos w=16u l=2u ng=4 ; K = 4
XRS RS AGND AGND rppd w=1u l=54u b=0 ; 14 kohm for 10.6 uA at tt

* start-up, about 0.5 uA once the core runs
XMSUP SU ENB AVIN AVIN sg13_hv_pmos w=0.5u l=20u ; weak pull-up, the only static start-up current
XMSUN SU NB AGND AGND sg13_hv_nmos w=1u l=1u ; overrides XMSUP once NB is up
XMSK PB SU AGND AGND sg13_hv_nmos w=0.5u l=2u ; weak kick limits the overshoot

* outputs
XMO1 IB_EA NB AGND AGND sg13_hv_nmos w=4u l=2u ; copies of XMN1
XMO2 IB_PWM NB AGND AGND sg13_hv_nmos w=4u l=2u
XMO3 IB_WIN_A NB AGND AGND sg13_hv_nmos w=4u l=2u
XMO4 IB_WIN_B NB AGND AGND sg13_hv_nmos w=4u l=2u
XMO5 IB_PUMP NB AGND AGND sg13_hv_nmos w=4u l=2u
XMO6 IB_RAMP NB AGND AGND sg13_hv_nmos w=4u l=2u

* ready: an NMOS replica must beat 80% of the PMOS current
XMRP RDY PB AVIN AVIN sg13_hv_pmos w=3.2u l=2u ; 0.8 of XMP2
XMRN RDY NB AGND AGND sg13_hv_nmos w=4u l=2u

* BIAS_OK = NOR(RDY, SU, ENB)
XMG1 G1 RDY AVIN AVIN sg13_hv_pmos w=2u l=0.5u ; three in series
XMG2 G2 SU G1 AVIN sg13_hv_pmos w=2u l=0.5u
XMG3 OKB ENB G2 AVIN sg13_hv_pmos w=2u l=0.5u
XMG4 OKB RDY AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; minimum logic
XMG5 OKB SU AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMG6 OKB ENB AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMB1 OKN OKB AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMB2 OKN OKB AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* ready timer, so BIAS_OK follows the currents by about 60 ns
XMT1 T PB AVIN AVIN sg13_hv_pmos w=1u l=2u ; 2.6 uA charge
XMT2 T OKN AGND AGND sg13_hv_nmos w=0.5u l=0.6u ; holds T low until ready
XCT T AGND cap_cmim w=8.2u l=8.2u ; 100 fF
XMB3 TI T AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMB4 TI T AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMB5 BIAS_OK TI AVIN AVIN sg13_hv_pmos w=2u l=0.5u ; drives the controller's BIAS_OK net
XMB6 BIAS_OK TI AGND AGND sg13_hv_nmos w=1u l=0.6u
.ends bias

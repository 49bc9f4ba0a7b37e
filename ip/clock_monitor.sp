* clock_monitor: retriggerable 50 ns one-shot on CLK_H
.subckt clock_monitor CLK_H EN_H BIAS_OK CLK_OK READY AVIN AGND

* delayed inverse of the clock
XMDP CKD CLK_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMDN CKD CLK_H AGND AGND sg13_hv_nmos w=0.5u l=4u ; long, its slow fall widens the reset pulse

* timer node, reset on each rising edge
* Only a rising edge resets the timer, so a clock held high times out like one held low.
XMR1 TIMER CLK_H RS AGND sg13_hv_nmos w=2u l=0.45u ; empties the timer within a few edges from AVIN
XMR2 RS CKD AGND AGND sg13_hv_nmos w=2u l=0.45u ; same as XMR1
XRT AVIN TIMER AGND rppd w=0.5u l=980u b=0 ; 500k, about 6.6 uA at 3.3 V
XCT TIMER AGND cap_cmim w=9.3u l=9.3u ; 0.13 pF, 42 to 69 ns from the last rising edge over the corners

* Power-down pulls the timer to AVIN, so CLK_OK is low at once and nothing draws current.
XMEN TIMER EN_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.5u ; minimum, the clock is gated off with EN

* outputs
XMOP CLK_OK TIMER AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic, its trip point sets the timeout
XMON CLK_OK TIMER AGND AGND sg13_hv_nmos w=1u l=0.6u
XMAN RDYN CLK_OK RA AGND sg13_hv_nmos w=1u l=0.6u ; minimum logic
XMBN RA BIAS_OK AGND AGND sg13_hv_nmos w=1u l=0.6u
XMAP RDYN CLK_OK AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMBP RDYN BIAS_OK AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMIP READY RDYN AVIN AVIN sg13_hv_pmos w=2u l=0.5u ; drives the soft-start and amplifier enables
XMIN READY RDYN AGND AGND sg13_hv_nmos w=1u l=0.6u

.ends clock_monitor

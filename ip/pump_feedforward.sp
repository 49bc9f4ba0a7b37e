* pump_feedforward: tells the loop's integrator that the pump is carrying the load step
.subckt pump_feedforward SRC_EN_H SNK_EN_H VOUT_S FB AGND

* While the source pump is on, FB sinks VREF over 400 kohm (1.5 uA at 1.2 V). Against R1 of the
* compensator (40 kohm) that reads as an output 60 mV low, so the integrator keeps raising the
* duty while the pump holds the output up. Without it the pump hid the error from the
* integrator, released, fired again, and the loop parked with the pump carrying part of the load.
* The sink branch feeds a quarter of that current into FB from VOUT_S. At 400 kohm the integrator
* overshot on the falling step and the two pumps took turns. The values come from whole load
* steps at tt (see the design notes). The switches sit on the FB side, so that an idle branch
* loads the amplifier's input with one small drain and not with a long resistor.
XMS FB SRC_EN_H FS AGND sg13_hv_nmos w=0.5u l=0.45u ; a few kohm on, nothing against the resistor
XRS FS AGND AGND rppd w=0.5u l=784u b=0 ; 400 kohm
XRK VOUT_S FK AGND rppd w=0.5u l=3136u b=0 ; 1.6 Mohm
XMK FK SNK_EN_H FB AGND sg13_hv_nmos w=0.5u l=0.45u
.ends pump_feedforward

* compensator: Type III-B network around the error amplifier

.subckt compensator VOUT_S FB EAO AGND

* R1 and Rbias, each four units of the 10k rppd shared with the sense divider, simulated as one
* rppd of the same resistance, which saves six devices in every converter run
XR1 VOUT_S FB AGND rppd w=1u l=154.82u b=0 ; 40k, the four units' length and their three inner contact pairs
XRB FB AGND AGND rppd w=1u l=154.82u b=0 ; 40k, divides by two at DC

* R3-C3 across R1: zero at 4 MHz, pole at 30 MHz
XR3 VOUT_S r3 AGND rppd w=1u l=23.5u b=0 ; 6.2k
XC3 r3 FB cap_cmim w=24u l=24u ; 0.86 pF

* R2-C1 with C2 from FB to EAO: zero at 3 MHz, pole at 70 MHz
XR2 EAO r2 AGND rppd w=1u l=54u b=0 ; 14.1k
XC1 r2 FB cap_cmim w=49.9u l=49.9u ; 3.74 pF
XC2 EAO FB cap_cmim w=10.4u l=10.4u ; 0.16 pF

.ends compensator

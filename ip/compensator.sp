* compensator: Type III-B network around the error amplifier

.subckt compensator VOUT_S FB EAO AGND

* R1, four units of the 10k rppd shared with the sense divider
XR1A VOUT_S r1a AGND rppd w=1u l=38.5u b=0
XR1B r1a r1b AGND rppd w=1u l=38.5u b=0
XR1C r1b r1c AGND rppd w=1u l=38.5u b=0
XR1D r1c FB AGND rppd w=1u l=38.5u b=0

* Rbias, four units, divides by two at DC
XRBA FB rba AGND rppd w=1u l=38.5u b=0
XRBB rba rbb AGND rppd w=1u l=38.5u b=0
XRBC rbb rbc AGND rppd w=1u l=38.5u b=0
XRBD rbc AGND AGND rppd w=1u l=38.5u b=0

* R3-C3 across R1: zero at 4 MHz, pole at 30 MHz
XR3 VOUT_S r3 AGND rppd w=1u l=23.5u b=0 ; 6.2k
XC3 r3 FB cap_cmim w=24u l=24u ; 0.86 pF

* R2-C1 with C2 from FB to EAO: zero at 3 MHz, pole at 70 MHz
XR2 EAO r2 AGND rppd w=1u l=54u b=0 ; 14.1k
XC1 r2 FB cap_cmim w=49.9u l=49.9u ; 3.74 pF
XC2 EAO FB cap_cmim w=10.4u l=10.4u ; 0.16 pF

.ends compensator

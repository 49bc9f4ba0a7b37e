* damped on-chip decoupling for AVIN and VDDL: 100 pF behind about 4 ohm
.subckt rail_decoupling TOP BOTTOM
XC TOP mid cap_cmim w=258u l=258u ; 100 pF, moves the 2 nH bondwire resonance to about 350 MHz
XR mid BOTTOM BOTTOM rppd w=40u l=0.5u b=0 ; about sqrt(L/C), so the bondwire ring is damped
.ends rail_decoupling

* damped on-chip decoupling for AVIN and VDDL: 100 pF behind 5 ohm for each bank
.subckt rail_decoupling TOP BOTTOM banks=1
XC TOP mid cap_cmim w={banks*258u} l=258u ; 100 pF, moves the 2 nH bondwire resonance to about 350 MHz
XR mid BOTTOM BOTTOM rppd w={banks*40u} l=0.5u b=0 ; about sqrt(L/C), so the bondwire ring is damped
.ends rail_decoupling

* simulator settings of every converter bench

* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here. KLU factors the
* matrix in two thirds of the time that the default solver takes.

* ngspice holds trtol at 1 for a circuit with XSPICE devices (here the pump logic and its bridges).

* With the NMOS stage the trapezoidal rule stops with a time step too small at PVIN at some falling
* edges, as the low side's body diode takes the current, whatever its damping, abstol, vntol or
* itl4. Gear at reltol 2e-3 passes those edges at about the trapezoidal rule's cost.
.option method=gear reltol=2e-3 rshunt=1e10 itl4=50 klu

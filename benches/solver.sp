* simulator settings of every converter bench

* Every node gets 10 Gohm to ground (0.3 nA), which lets the operating point of the enabled
* converter converge; it is negligible against the currents measured here. KLU factors the
* matrix in two thirds of the time that the default solver takes.

* ngspice holds trtol at 1 for a circuit with XSPICE devices (here the pump logic and its bridges).
* Raising it with xtrtol saves a fifth of the iterations of a steady run, but at 2 the load step
* stops 258 ns after the step with a time step too small at PVIN, so it is left at 1.
.option method=trap reltol=1e-3 rshunt=1e10 itl4=50 klu

* power_switches: sg13_hv NMOS high side in an isolated p-well, NMOS low side, damped decoupling
.subckt power_switches HG NG SW BOOT PVIN PGND

* switches, sized at ss_hot for 150 mA with the 10 nH ripple and a 3 V drive
XMHS PVIN HG SW SW sg13_hv_nmos w=5000u l=0.45u ng=500 ; loss optimum with the driver's 50 % share
XMLS SW NG PGND PGND sg13_hv_nmos w=6000u l=0.45u ng=600 ; loss optimum with the driver's 50 % share

* High-side p-well on SW. Its n-well and buried layer sit on BOOT, so the well junction keeps the boot
* voltage of reverse bias through the body-diode conduction at the rising edge and never injects into
* the substrate, and its charge to the substrate swings with BOOT and comes back each cycle.
XISO SW BOOT PGND isolbox w=110u l=60u ; 500 fingers of 10 um

* decoupling, 5 nF
* The four 1.25 nF banks are simulated as one. Its rppd damps the 0.2 nH package loop (Z0 about
* 0.2 ohm), at the cost of about 0.14 ohm seen by the input current steps.
XCD PVIN DC cap_cmim w=1826u l=1826u ; four banks of 913 um
XRD DC PGND PGND rppd w=2388u l=0.5u b=0 ; 84 mohm, with the capacitor's own 55 mohm the four banks' 139 mohm

* wire loads
XCWSW SW PGND cparasitic c=300f
XCWHG HG SW cparasitic c=150f
XCWNG NG PGND cparasitic c=150f
.ends power_switches

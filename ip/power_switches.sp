* power_switches: sg13_hv NMOS high side in an isolated p-well, NMOS low side, damped decoupling
.subckt power_switches HG NG SW BOOT PVIN PGND

* switches, sized at ss_hot for 150 mA with the 10 nH ripple and a 3 V drive, the loss optimum
* with the driver's 50 % share
* Each switch is netlisted as the ten unit cells of its drawn array, each its own instance, because
* the kit's model puts 35 ohm of gate resistance into every instance whatever its width. As one
* instance the high side's gate had a 0.41 ns time constant behind HG.
* high side, 5000 um: ten cells of 500 um, 50 fingers
XMHS1 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS2 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS3 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS4 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS5 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS6 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS7 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS8 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS9 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
XMHS10 PVIN HG SW SW sg13_hv_nmos w=500u l=0.45u ng=50
* low side, 6000 um: ten cells of 600 um, 60 fingers
XMLS1 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS2 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS3 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS4 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS5 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS6 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS7 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS8 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS9 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60
XMLS10 SW NG PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60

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

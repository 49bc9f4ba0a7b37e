* pmos_power_switches: the first cut's sg13_hv PMOS high side, NMOS low side, damped decoupling
.subckt pmos_power_switches PG NG SW PVIN PGND

* switches
XMHS SW PG PVIN PVIN sg13_hv_pmos w=9600u l=0.40u ng=960 ; ss_hot loss optimum at 150 mA
XMLS SW NG PGND PGND sg13_hv_nmos w=4800u l=0.45u ng=480 ; ss_hot loss optimum at 150 mA

* decoupling, 5 nF
* The four 1.25 nF banks are simulated as one. Its rppd damps the 0.2 nH package loop (Z0 about
* 0.2 ohm), at the cost of about 0.14 ohm seen by the input current steps.
XCD PVIN DC cap_cmim w=1826u l=1826u ; four banks of 913 um
XRD DC PGND PGND rppd w=2388u l=0.5u b=0 ; 84 mohm, with the capacitor's own 55 mohm the four banks' 139 mohm

* wire loads
XCWSW SW PGND cparasitic c=300f
XCWPG PG PVIN cparasitic c=150f
XCWNG NG PGND cparasitic c=150f
.ends pmos_power_switches

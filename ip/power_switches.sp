* power_switches: sg13_hv PMOS high side, NMOS low side, damped decoupling
.subckt power_switches PG NG SW PVIN PGND

* switches
XMHS SW PG PVIN PVIN sg13_hv_pmos w=9600u l=0.40u ng=960 ; ss_hot loss optimum at 150 mA
XMLS SW NG PGND PGND sg13_hv_nmos w=4800u l=0.45u ng=480 ; ss_hot loss optimum at 150 mA

* decoupling, 4 x 1.25 nF
* Each bank has its own rppd in series so that the 0.2 nH package loop is damped
* (Z0 about 0.2 ohm), at the cost of about 0.1 ohm seen by the input current steps.
XCD1 PVIN DC1 cap_cmim w=913u l=913u
XRD1 DC1 PGND PGND rppd w=400u l=0.5u b=0 ; 0.4 ohm damping
XCD2 PVIN DC2 cap_cmim w=913u l=913u
XRD2 DC2 PGND PGND rppd w=400u l=0.5u b=0
XCD3 PVIN DC3 cap_cmim w=913u l=913u
XRD3 DC3 PGND PGND rppd w=400u l=0.5u b=0
XCD4 PVIN DC4 cap_cmim w=913u l=913u
XRD4 DC4 PGND PGND rppd w=400u l=0.5u b=0

* wire loads
XCWSW SW PGND cparasitic c=300f
XCWPG PG PVIN cparasitic c=150f
XCWNG NG PGND cparasitic c=150f
.ends power_switches

* blocks of the small top level
.subckt dead_time_driver SW HG NG BOOT AVIN AGND PVIN PGND
XMLOGIC n1 SW AGND AGND sg13_hv_nmos w=1u l=0.6u
XMUP NG n2 PVIN PVIN sg13_hv_pmos w=4u l=0.40u ; final pull-up
+ ng=2
XMDOWN NG n2 PGND PGND sg13_hv_nmos w=2u l=0.45u
XMTAPER n7 n3 PVIN PVIN sg13_hv_pmos w=1u l=0.40u
XMSTACK n8 n3 BOOT BOOT sg13_hv_pmos w=1u l=0.40u
XMSERIES HG n3 n8 BOOT sg13_hv_pmos w=1u l=0.40u
XMBOOT BOOT n6 PVIN BOOT sg13_hv_pmos w=1u l=0.40u
.ends dead_time_driver

.subckt power_switches HG NG SW PVIN PGND
XMHS1 PVIN HG SW SW sg13_hv_nmos w=50u l=0.45u ng=5
XMHS2 PVIN HG SW SW sg13_hv_nmos w=50u l=0.45u ng=5
XMHS3 PVIN HG SW SW sg13_hv_nmos w=50u l=0.45u ng=5
XMLS SW NG PGND PGND sg13_hv_nmos w=100u l=0.45u
XCD PVIN DC cap_cmim w=10u l=10u
XRD DC PGND PGND rppd w=1u l=1u
.ends power_switches

.subckt current_pump AVIN AGND PVIN PGND
XMB0 b0 b0 AVIN AVIN sg13_hv_pmos w=1u l=1u
XMB2 b1 b1 PGND PGND sg13_hv_nmos w=1u l=1u
XMB4 b2 b2 PVIN PVIN sg13_hv_pmos w=1u l=1u
.ends current_pump

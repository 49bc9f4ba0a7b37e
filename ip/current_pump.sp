* current_pump: switched 150 mA source and sink into PUMP
.subckt current_pump SRC_EN_H SNK_EN_H CLK_OK EN_H IB PUMP AVIN AGND PVIN PGND

* bias legs, 10 uA in, 20 uA in each leg
XMB0 IB IB AVIN AVIN sg13_hv_pmos w=4u l=1u ng=1
XMB1 VBN IB AVIN AVIN sg13_hv_pmos w=8u l=1u ng=2 ; 20 uA
XMB2 VBN VBN PGND PGND sg13_hv_nmos w=1u l=0.6u
XMB3 VBP VBN PGND PGND sg13_hv_nmos w=1u l=0.6u ; 20 uA
XMB4 VBP VBP PVIN PVIN sg13_hv_pmos w=1u l=0.5u

* start-up replica
* From enable, the 20 uA legs would take microseconds to charge the gate capacitors. A replica
* at 20 and 40 times their current density sets the same gate voltages and is switched onto
* VBN and VBP for the first 1.3 to 2.2 us, so that the pump is ready before the output is.
XMF1 F1 IB AVIN AVIN sg13_hv_pmos w=160u l=1u ng=40 ; 20 x XMB1, 400 uA
* Cut off in power-down, so that XMF1's leakage into VBN is not mirrored from PVIN by XMF3.
XMFE F2 ENB F1 AVIN sg13_hv_pmos w=40u l=0.5u ng=4
XMF1S VBNF TBB F2 AVIN sg13_hv_pmos w=40u l=0.5u ng=4 ; both wide, so XMF1 keeps its headroom at ss_hot
XMF2 VBNF VBNF PGND PGND sg13_hv_nmos w=20u l=0.6u ng=20 ; 20 x XMB2
XMF3 VBPF VBNF PGND PGND sg13_hv_nmos w=40u l=0.6u ng=40 ; 40 x XMB3, 800 uA
XMF4 VBPF VBPF PVIN PVIN sg13_hv_pmos w=40u l=0.5u ng=40 ; 40 x XMB4
XMCN VBN TB VBNF AGND sg13_hv_nmos w=10u l=0.6u ng=2
* Its own well on VBPF: with the well on PVIN the body effect leaves it too weak to pull VBP to
* VBPF at ss_hot, and on VBP the drain diode forward-biases once the replica is off.
XMCP VBP TBA VBPF VBPF sg13_hv_pmos w=80u l=0.5u ng=8 ; VBP within 5 mV of VBPF at 1 us, ss_hot

* start-up timer
* TB is held at AVIN in power-down and falls once VBN is up. XMCP opens first (TBA), XMCN as TB
* passes about 1.9 V, and the replica's current stops last (TBB), so neither gate is left on a
* replica node that is collapsing.
XMEP ENB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMEN ENB EN_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMTU TB EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMTD TB VBN AGND AGND sg13_hv_nmos w=1u l=6u ; about 2 uA
XCT TB AGND cap_cmim w=30u l=30u ; 1.4 pF
XMAP TBA TB AVIN AVIN sg13_hv_pmos w=4u l=0.5u ; high threshold, XMCP opens first
XMAN TBA TB AGND AGND sg13_hv_nmos w=0.5u l=4u
XMBP TBB TB AVIN AVIN sg13_hv_pmos w=1u l=0.5u ; minimum logic
XMBN TBB TB AGND AGND sg13_hv_nmos w=0.5u l=0.6u

* The drain switches swing the mirror drains by 1 to 2 V when they close, and
* the gate-drain charge of the wide mirrors would move their gates. These
* capacitors hold the gates while the 20 uA legs recover.
XCBN VBN PGND cap_cmim w=250u l=250u ; 94 pF
XCBP PVIN VBP cap_cmim w=300u l=300u ; 135 pF

* output mirrors, x7500
XMSO PD VBP PVIN PVIN sg13_hv_pmos w=7500u l=0.5u ng=750
XMSS PUMP GS PD PVIN sg13_hv_pmos w=2000u l=0.40u ng=200 ; 0.35 V at 150 mA
XMKO ND VBN PGND PGND sg13_hv_nmos w=7500u l=0.6u ng=750
XMKS PUMP GK ND PGND sg13_hv_nmos w=1000u l=0.45u ng=100 ; 0.25 V at 150 mA

* enables, SRCN and SNKN low = on
XMSAN SRCN SRC_EN_H SA1 AGND sg13_hv_nmos w=4u l=0.6u
XMSBN SA1 CLK_OK AGND AGND sg13_hv_nmos w=4u l=0.6u
XMSAP SRCN SRC_EN_H AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMSBP SRCN CLK_OK AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMKAN SNKN SNK_EN_H KA1 AGND sg13_hv_nmos w=4u l=0.6u
XMKBN KA1 CLK_OK AGND AGND sg13_hv_nmos w=4u l=0.6u
XMKAP SNKN SNK_EN_H AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMKBP SNKN CLK_OK AVIN AVIN sg13_hv_pmos w=4u l=0.5u

* source switch taper, GS low = on
XMS1N S1 SRCN PGND PGND sg13_hv_nmos w=4u l=0.45u
XMS1P S1 SRCN PVIN PVIN sg13_hv_pmos w=8u l=0.40u
XMS2N S2 S1 PGND PGND sg13_hv_nmos w=16u l=0.45u ng=2
XMS2P S2 S1 PVIN PVIN sg13_hv_pmos w=32u l=0.40u ng=4
XMS3N S3 S2 PGND PGND sg13_hv_nmos w=60u l=0.45u ng=6
XMS3P S3 S2 PVIN PVIN sg13_hv_pmos w=120u l=0.40u ng=12
XMS4N GS S3 PGND PGND sg13_hv_nmos w=200u l=0.45u ng=20
XMS4P GS S3 PVIN PVIN sg13_hv_pmos w=200u l=0.40u ng=20

* sink switch taper, GK high = on
XMK1N K1 SNKN PGND PGND sg13_hv_nmos w=4u l=0.45u
XMK1P K1 SNKN PVIN PVIN sg13_hv_pmos w=8u l=0.40u
XMK2N K2 K1 PGND PGND sg13_hv_nmos w=16u l=0.45u ng=2
XMK2P K2 K1 PVIN PVIN sg13_hv_pmos w=32u l=0.40u ng=4
XMK3N GK K2 PGND PGND sg13_hv_nmos w=100u l=0.45u ng=10
XMK3P GK K2 PVIN PVIN sg13_hv_pmos w=200u l=0.40u ng=20

* wire loads
XCWP PUMP PGND cparasitic c=100f
XCWS GS PVIN cparasitic c=30f
XCWK GK PGND cparasitic c=30f
.ends current_pump

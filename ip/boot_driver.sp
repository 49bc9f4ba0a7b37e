* boot_driver: level shifter, boot-domain taper, SW detector, boot PMOS and boot capacitor
.subckt boot_driver HS_ON LS_ON SW BOOT HG AVIN AGND PVIN PGND

* high-side request into the BOOT-SW domain
* A current leg rather than a latch: HS_ON draws about 0.1 mA from BOOT through the cascode, and the
* mirror beats a fixed sink on Q. There is no ratio fight at the pulled node, so it works from 1.5 V
* of boot voltage. The cascode sees about 4 V while the leg is off and SW is high.
XMSET LEG HS_ON AGND AGND sg13_hv_nmos w=0.6u l=0.6u ; sets the leg current
XMSETC DP PVIN LEG AGND sg13_hv_nmos w=2u l=0.45u
XMDP DP DP BOOT BOOT sg13_hv_pmos w=3u l=0.4u
XMMP Q DP BOOT BOOT sg13_hv_pmos w=12u l=0.4u ; six times the leg into Q
XMSK Q BOOT SW SW sg13_hv_nmos w=1u l=0.6u ; sink, Q low while the leg is off

* taper
XMQ1P QB Q BOOT BOOT sg13_hv_pmos w=4u l=0.4u
XMQ1N QB Q SW SW sg13_hv_nmos w=2u l=0.45u
XMQ2P QD QB BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMQ2N QD QB SW SW sg13_hv_nmos w=10u l=0.45u
XMQ3P QE QD BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMQ3N QE QD SW SW sg13_hv_nmos w=10u l=0.45u

* SW detector: a PMOS whose gate is PVIN turns on once BOOT has risen a threshold above PVIN, which is
* with SW at about 1 V. At the 15 V/ns of a soft edge the path to HG takes as long as the rest of the
* swing, so the high side comes on as SW reaches PVIN. A slower edge is finished hard from 1 V.
XMDTP DET PVIN BOOT BOOT sg13_hv_pmos w=48u l=0.4u
XMDTN DET PVIN SW SW sg13_hv_nmos w=0.5u l=1u ; weak, so the threshold stays near 1 V
XMDTR DET QE SW SW sg13_hv_nmos w=2u l=0.45u ; empties DET while the request is off

* main pull-up gate, low while the request holds and SW has risen
XMGAP PGM QD BOOT BOOT sg13_hv_pmos w=80u l=0.4u ; turns the main pull-up off ahead of the pull-down
XMGBP PGM DET BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMGAN PGM QD GX SW sg13_hv_nmos w=80u l=0.45u
XMGBN GX DET SW SW sg13_hv_nmos w=80u l=0.45u

* fallback timer, FB low about 1.5 ns after Q when SW has not moved
XMFTP SLOW QB BOOT BOOT sg13_hv_pmos w=0.5u l=2u ; slow rise sets the timeout
XMFTN SLOW QB SW SW sg13_hv_nmos w=2u l=0.45u
XCFT SLOW SW cap_cmim w=5u l=5u
XMFBP FB SLOW BOOT BOOT sg13_hv_pmos w=4u l=0.4u
XMFBN FB SLOW SW SW sg13_hv_nmos w=4u l=0.45u

* pull-down gate
XMPDP PDG QD BOOT BOOT sg13_hv_pmos w=16u l=0.4u ; slower than PGM, so the pull-down follows the pull-up's turn-off
XMPDN PDG QD SW SW sg13_hv_nmos w=20u l=0.45u

* final stage
XMPU HG PGM BOOT BOOT sg13_hv_pmos w=800u l=0.4u ng=80 ; HG rise about 0.15 ns into 29 to 39 pC
XMPF HG FB BOOT BOOT sg13_hv_pmos w=100u l=0.4u ng=10 ; fallback, SW slews at about 30 V/ns
XMPD HG PDG SW SW sg13_hv_nmos w=200u l=0.45u ng=20

* boot PMOS, on only while the low side is on
* LS_ON pulls N to ground through a cascode while SW sits at PGND. Otherwise the always-on weak PMOS
* holds N at BOOT, and N rises with BOOT when SW does.
XMLS LLEG LS_ON AGND AGND sg13_hv_nmos w=4u l=0.6u
XMLSC N PVIN LLEG AGND sg13_hv_nmos w=4u l=0.45u
XMLU N SW BOOT BOOT sg13_hv_pmos w=1u l=0.5u ; about 0.15 mA while LS_ON is high
XMN1P NB N BOOT BOOT sg13_hv_pmos w=8u l=0.4u
XMN1N NB N SW SW sg13_hv_nmos w=4u l=0.45u
* The boot PMOS is also held off by Q, which rises 1 ns before SW can, so a slow N cannot leave it on.
XMN2AP BG NB BOOT BOOT sg13_hv_pmos w=40u l=0.4u
XMN2BP BG QE BOOT BOOT sg13_hv_pmos w=40u l=0.4u
XMN2AN BG NB BX SW sg13_hv_nmos w=40u l=0.45u
XMN2BN BX QE SW SW sg13_hv_nmos w=40u l=0.45u
XMBP BOOT BG PVIN BOOT sg13_hv_pmos w=600u l=0.4u ng=60 ; refills the gate charge within 0.8 ns

* boot capacitor, 150 pF: 29 to 39 pC of gate charge takes 0.2 to 0.26 V
XCB BOOT SW cap_cmim w=316u l=316u

* boot rail keeper
* While the converter is disabled nothing else gives the boot rail a DC path. We tie it to PVIN
* through a small PMOS gated by HG, which sits at SW whenever the high side is off and at BOOT while
* it is on. 1 Mohm of rhigh does the same job for a few uW, but the operating point then fails, and it
* converges only with the tie below about 10 kohm, which would cost 0.3 mA for the whole on-time.
* The PMOS conducts back into PVIN only while SW is above PVIN with HG still low, at each edge,
* about 0.2 pC a cycle at tt.
XMBK BOOT HG PVIN BOOT sg13_hv_pmos w=2u l=0.5u

* wire loads
XCWHG HG SW cparasitic c=100f
XCWBG BG SW cparasitic c=30f
.ends boot_driver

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

* release leg
* Once the leg stops, the mirror lets go of Q slowly, and the 1 um sink alone took 0.27 ns to pull
* Q down. While the request is off this cascoded leg empties Q into AGND, and it draws nothing once
* Q has reached SW. Note that Q swings up to 1.3 V below SW while SW falls. The leg has its own
* inverter because its 4 mA held HS_ON at 1.3 V through the request driver.
XMHIP HSN HS_ON AVIN AVIN sg13_hv_pmos w=24u l=0.4u
XMHIN HSN HS_ON AGND AGND sg13_hv_nmos w=8u l=0.45u
XMRLC RX PVIN Q AGND sg13_hv_nmos w=32u l=0.45u ; about 8 mA at the edge
XMRL RX HSN AGND AGND sg13_hv_nmos w=32u l=0.45u
XMRP RX HSN AVIN AVIN sg13_hv_pmos w=16u l=0.4u ; lifts Q from AGND as the request starts

* pull-down gate straight from Q
XMPCP PDG Q BOOT BOOT sg13_hv_pmos w=100u l=0.4u ng=10 ; 500 um of pull-down at a fan-out of five
XMPCN PDG Q SW SW sg13_hv_nmos w=24u l=0.45u ng=2 ; lets go of the pull-down before a soft edge

* request copies
XMPAP PA Q BOOT BOOT sg13_hv_pmos w=6u l=0.4u
XMPAN PA Q SW SW sg13_hv_nmos w=6u l=0.45u
XMPBP PB PA BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMPBN PB PA SW SW sg13_hv_nmos w=20u l=0.45u
XMQEP QE PB BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMQEN QE PB SW SW sg13_hv_nmos w=10u l=0.45u

* SW detector: a PMOS whose gate is PVIN turns on once BOOT has risen a threshold above PVIN, which is
* with SW at about 1 V. At the 15 V/ns of a soft edge the path to HG takes as long as the rest of the
* swing, so the high side comes on as SW reaches PVIN.
XMDTP DET PVIN BOOT BOOT sg13_hv_pmos w=48u l=0.4u
XMDTN DET PVIN SW SW sg13_hv_nmos w=0.5u l=1u ; weak, so the threshold stays near 1 V
XMDTR DET QE SW SW sg13_hv_nmos w=2u l=0.45u ; empties DET while the request is off

* main pull-up gate
* PGM is low only while the request holds, SW has risen and the timer has not fired, so the main
* pull-up just finishes a soft edge. The fallback devices only lift HG to the detector's level and
* a keeper holds it from there. At the end of a pulse longer than the timeout both wide pull-ups
* are already off.
XMGAP PGM PB BOOT BOOT sg13_hv_pmos w=80u l=0.4u
XMGBP PGM DET BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMGCP PGM SLOWB BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMGAN PGM PB GX SW sg13_hv_nmos w=80u l=0.45u
XMGBN GX DET GY SW sg13_hv_nmos w=80u l=0.45u
XMGCN GY SLOWB SW SW sg13_hv_nmos w=80u l=0.45u

* fallback timer
XMFTP SLOW PA BOOT BOOT sg13_hv_pmos w=5u l=0.5u ; with XCFT sets the timeout
* SLOW falls slowly after the request, so SLOWB cannot reopen PGM before PB has fallen
XMFTN SLOW PA SW SW sg13_hv_nmos w=1u l=0.45u
XCFT SLOW SW cap_cmim w=3u l=3u
XMSBP SLOWB SLOW BOOT BOOT sg13_hv_pmos w=4u l=0.4u
XMSBN SLOWB SLOW SW SW sg13_hv_nmos w=4u l=0.45u

* HG detector, low once HG is near BOOT
XMHGP HGL HG BOOT BOOT sg13_hv_pmos w=2u l=0.4u
XMHGN HGL HG SW SW sg13_hv_nmos w=2u l=0.6u ; weak, so the trip point sits high

* FB, a NAND of the timer, Q and the detector
XMFBP FB SLOW BOOT BOOT sg13_hv_pmos w=8u l=0.4u
XMFQP FB Q BOOT BOOT sg13_hv_pmos w=60u l=0.4u
XMFHP FB HGL BOOT BOOT sg13_hv_pmos w=20u l=0.4u
XMFBN FB SLOW FX SW sg13_hv_nmos w=30u l=0.45u
XMFQN FX Q FY SW sg13_hv_nmos w=30u l=0.45u
XMFHN FY HGL SW SW sg13_hv_nmos w=30u l=0.45u

* final stage
XMPU HG PGM BOOT BOOT sg13_hv_pmos w=800u l=0.4u ng=80 ; HG rise about 0.15 ns into 29 to 39 pC
* fallback, two cells of 100 um, so SW slews at no more than about 30 V/ns from rest
XMPF1 HG FB BOOT BOOT sg13_hv_pmos w=100u l=0.4u ng=10
XMPF2 HG FB BOOT BOOT sg13_hv_pmos w=100u l=0.4u ng=10
XMKP HG HGL BOOT BOOT sg13_hv_pmos w=20u l=0.4u ; keeper, on only while HG is high
* pull-down, two cells of 250 um
XMPD1 HG PDG SW SW sg13_hv_nmos w=250u l=0.45u ng=25
XMPD2 HG PDG SW SW sg13_hv_nmos w=250u l=0.45u ng=25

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

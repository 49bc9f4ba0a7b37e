* dead_time_driver: PWM latch, blanking, start flag and the SW-released low-side stage
.subckt dead_time_driver CLK_H PWM EN_H READY SW HS_ON LS_ON NG AVIN AGND PVIN PGND

* delayed clock
* CKDS is the clock inverted and delayed by about 1 ns. Its slow edge only ends the blanking,
* which the reset-dominant latch tolerates, so no squaring stage is spent on it.
XMDLN CKDS CLK_H AGND AGND sg13_hv_nmos w=0.5u l=0.6u
XMDLP CKDS CLK_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XCDL CKDS AGND cap_cmim w=5u l=5u ; with the 0.5 um pull-down, 1 ns of blanking at tt
XMCKN CKD CKDS AGND AGND sg13_hv_nmos w=1u l=0.6u
XMCKP CKD CKDS AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* enable
XMENAN ENN EN_H ENX AGND sg13_hv_nmos w=2u l=0.6u
XMENBN ENX READY AGND AGND sg13_hv_nmos w=2u l=0.6u
XMENAP ENN EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMENBP ENN READY AVIN AVIN sg13_hv_pmos w=1u l=0.5u

* PWM latch, reset dominant
* Logic gates are near minimum width, sized for AVIN charge rather than speed, because only
* the edges after Q set the dead time.
* Q = not(LX or PWM or ENN or blank), blank = CLK_H and CKDS, LX = not(CKD or Q)
XMQAN Q LX AGND AGND sg13_hv_nmos w=1u l=0.6u
XMQBN Q PWM AGND AGND sg13_hv_nmos w=2u l=0.6u
XMQCN Q ENN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMQDN Q CLK_H QX AGND sg13_hv_nmos w=2u l=0.6u
XMQEN QX CKDS AGND AGND sg13_hv_nmos w=2u l=0.6u
XMQAP QP1 LX AVIN AVIN sg13_hv_pmos w=6u l=0.5u
XMQBP QP2 PWM QP1 AVIN sg13_hv_pmos w=6u l=0.5u
XMQCP QP3 ENN QP2 AVIN sg13_hv_pmos w=6u l=0.5u
XMQDP Q CLK_H QP3 AVIN sg13_hv_pmos w=6u l=0.5u ; three in series, Q rises in about 0.2 ns
XMQEP Q CKDS QP3 AVIN sg13_hv_pmos w=6u l=0.5u
XMLXAN LX CKD AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLXBN LX Q AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLXAP LXP CKD AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLXBP LX Q LXP AVIN sg13_hv_pmos w=2u l=0.5u
XMQIN QN Q AGND AGND sg13_hv_nmos w=2u l=0.6u
XMQIP QN Q AVIN AVIN sg13_hv_pmos w=4u l=0.5u

* high-side request
XMHSN HS_ON QN AGND AGND sg13_hv_nmos w=4u l=0.6u
XMHSP HS_ON QN AVIN AVIN sg13_hv_pmos w=8u l=0.5u ; about 20 fF of shifter input

* start flag
* The flag is set only while the high side is requested and SW is seen high, so a short latch
* pulse that never turned the high side on leaves the low side off.
XMFRN FLAG ENN AGND AGND sg13_hv_nmos w=2u l=0.6u
XMFSAP FSX QN AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMFSBP FLAG SWL FSX AVIN sg13_hv_pmos w=2u l=0.5u
XMFKN FLAG FLAGN AGND AGND sg13_hv_nmos w=0.5u l=2u ; keeper, weaker than the set
XMFKP FLAG FLAGN AVIN AVIN sg13_hv_pmos w=0.5u l=2u ; keeper, weaker than the reset
XMFIN FLAGN FLAG AGND AGND sg13_hv_nmos w=1u l=0.6u
XMFIP FLAGN FLAG AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* low-side request, LSN low = on
XMLSAN LSN QN LSX AGND sg13_hv_nmos w=8u l=0.6u ; LSN falls early, so TL is high before the earliest release
XMLSBN LSX FLAG AGND AGND sg13_hv_nmos w=8u l=0.6u
XMLSAP LSN QN AVIN AVIN sg13_hv_pmos w=12u l=0.5u ; keeps NG's fall at the rising edge as early as with half of TL's load
XMLSBP LSN FLAG AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* low-side taper from PVIN, TL high = on
XMTLN TL LSN PGND PGND sg13_hv_nmos w=10u l=0.45u
XMTLP TL LSN PVIN PVIN sg13_hv_pmos w=48u l=0.40u ng=4

* MPDL's gate rises slowly, so MPU is off before MPDL conducts. The slow rise also keeps NG high
* for at least 0.5 ns after the request falls, which lets the boot PMOS turn off before SW moves.
XMTNN TLN TL PGND PGND sg13_hv_nmos w=40u l=0.45u ng=4 ; MPDL off before SW falls
XMTNP TLN TL PVIN PVIN sg13_hv_pmos w=10u l=0.40u ; slow rise, NG at PVIN/2 0.85 to 1.48 ns after the request

* copy of the low side's on state
XMLOAN LSONN QN LOX1 AGND sg13_hv_nmos w=3u l=0.6u
XMLOCN LOX1 FLAG LOX2 AGND sg13_hv_nmos w=3u l=0.6u
XMLOBN LOX2 NG AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLOAP LSONN QN AVIN AVIN sg13_hv_pmos w=3u l=0.5u
XMLOCP LSONN FLAG AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLOBP LSONN NG AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLOIN LS_ON LSONN AGND AGND sg13_hv_nmos w=4u l=0.6u
XMLOIP LS_ON LSONN AVIN AVIN sg13_hv_pmos w=8u l=0.5u ; about 20 fF of boot-PMOS shifter input

* SW detector for the start flag
XMDTN SWL SW PGND PGND sg13_hv_nmos w=2u l=0.45u ; holds SWL low while SW is high
XMDTP SWL SW PVIN PVIN sg13_hv_pmos w=18u l=0.40u ng=2 ; high trip point

* fallback timeout
* TO rises through a long PMOS, so the fallback device turns MPU on gradually and a hard edge
* slews at less than 30 V/ns.
XMTON TO TLN PGND PGND sg13_hv_nmos w=2u l=0.45u
XMTOP TO TLN PVIN PVIN sg13_hv_pmos w=1.5u l=2u ; TO at PVIN/2 1.4 ns after the request at tt

* final stage
* The falling edge of SW turns the low side on by itself, because no inverter chain keeps up with
* an edge of 30 to 60 V/ns. Once the request has raised TL, MPGR connects PUG to SW as an NMOS
* with its source on SW, and XCK drags PUG down with the edge, so MPU conducts while SW is still
* falling. At the rising edge TL falls first, so MPGU lifts PUG with MPGR already off.
* Note that PUG follows SW about 1 V below PGND for a few tens of picoseconds, which forward-biases
* the drain junctions of MPGR and MPGF to the substrate. Their guard ring must take that charge.
* The fallback sits in series with the request device, because TO falls only after MPGU is on.
XMPGU PUG TL PVIN PVIN sg13_hv_pmos w=140u l=0.40u ng=14 ; lifts PUG and XCK, MPU off before MPDL turns on
XMPGT PGX TL PGND PGND sg13_hv_nmos w=20u l=0.45u ng=2
XMPGR PUG TL SW PGND sg13_hv_nmos w=100u l=0.45u ng=10 ; wider coupled SW into TL and held MPDL on
XMPGF PUG TO PGX PGND sg13_hv_nmos w=20u l=0.45u ng=2 ; fallback
XCK PUG SW cap_cmim w=35u l=35u ; 1.8 pF, about the gate of MPU
XMPU NG PUG PVIN PVIN sg13_hv_pmos w=700u l=0.40u ng=70 ; supplies the low side's Miller charge during the edge
XMPDL NG TLN PGND PGND sg13_hv_nmos w=400u l=0.45u ng=40 ; NG falls in about 0.3 ns

* wire loads
XCWPUG PUG PGND cparasitic c=50f
XCWSW SW PGND cparasitic c=30f
.ends dead_time_driver

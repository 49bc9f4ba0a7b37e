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
XMLSAN LSN QN LSX AGND sg13_hv_nmos w=3u l=0.6u
XMLSBN LSX FLAG AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLSAP LSN QN AVIN AVIN sg13_hv_pmos w=6u l=0.5u
XMLSBP LSN FLAG AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* low-side taper from PVIN, TL high = on
XMTLN TL LSN PGND PGND sg13_hv_nmos w=8u l=0.45u
XMTLP TL LSN PVIN PVIN sg13_hv_pmos w=24u l=0.40u ng=2 ; drives 270 um of gate in 0.2 ns

* MPDL's gate rises slowly, so MPU is off before MPDL conducts. The slow rise also keeps NG high
* for at least 0.5 ns after the request falls, which lets the boot PMOS turn off before SW moves.
XMTNN TLN TL PGND PGND sg13_hv_nmos w=20u l=0.45u ng=2 ; MPDL off before SW falls
XMTNP TLN TL PVIN PVIN sg13_hv_pmos w=10u l=0.40u ; slow rise, NG at PVIN/2 0.66 to 1.24 ns after the request

* copy of the low side's on state
XMLOAN LSONN QN LOX1 AGND sg13_hv_nmos w=3u l=0.6u
XMLOCN LOX1 FLAG LOX2 AGND sg13_hv_nmos w=3u l=0.6u
XMLOBN LOX2 NG AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLOAP LSONN QN AVIN AVIN sg13_hv_pmos w=3u l=0.5u
XMLOCP LSONN FLAG AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLOBP LSONN NG AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLOIN LS_ON LSONN AGND AGND sg13_hv_nmos w=4u l=0.6u
XMLOIP LS_ON LSONN AVIN AVIN sg13_hv_pmos w=8u l=0.5u ; about 20 fF of boot-PMOS shifter input

* SW detector
* The inverter trips above mid-rail, early in the fall of SW, which wins back part of the release
* path's delay. SW carries 20 um of gate here and nowhere else.
XMDTN SWL SW PGND PGND sg13_hv_nmos w=2u l=0.45u ; holds SWL low while SW is high
XMDTP SWL SW PVIN PVIN sg13_hv_pmos w=18u l=0.40u ng=2 ; high trip point, drives MPGR

* fallback timeout
* TO rises through a long PMOS, so the fallback device turns MPU on gradually and a hard edge
* slews at less than 30 V/ns.
XMTON TO TLN PGND PGND sg13_hv_nmos w=2u l=0.45u
XMTOP TO TLN PVIN PVIN sg13_hv_pmos w=1.5u l=2u ; TO at PVIN/2 1.4 ns after the request at tt

* final stage
* MPU's gate PUG is pulled down only through the SW release or the fallback in series with the
* request, so the request settles during the dead time and one edge of SWL turns the low side on.
* The release sits above the request device. In the other order PGX rose when the request
* arrived, kicked SWL through MPGR's gate-drain capacitance, and turned MPU on with the high
* side still on.
XMPGU PUG TL PVIN PVIN sg13_hv_pmos w=60u l=0.40u ng=6 ; MPU off before MPDL turns on
XMPGT PGX TL PGND PGND sg13_hv_nmos w=160u l=0.45u ng=16 ; wide, so MPGR sets the fall of PUG
XMPGR PUG SWL PGX PGND sg13_hv_nmos w=60u l=0.45u ng=6 ; release, PUG falls 80 ps after SWL
XMPGF PUG TO PGX PGND sg13_hv_nmos w=20u l=0.45u ng=2 ; fallback, a third of the release
XMPU NG PUG PVIN PVIN sg13_hv_pmos w=600u l=0.40u ng=60 ; NG to mid-rail 80 ps after PUG
XMPDL NG TLN PGND PGND sg13_hv_nmos w=400u l=0.45u ng=40 ; NG falls in about 0.3 ns

* wire loads
XCWPUG PUG PGND cparasitic c=50f
XCWSW SW PGND cparasitic c=30f
.ends dead_time_driver

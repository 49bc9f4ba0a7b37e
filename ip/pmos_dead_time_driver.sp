* pmos_dead_time_driver: the first cut's driver for the PMOS high side, with PWM latch, blanking and start flag
.subckt pmos_dead_time_driver CLK_H PWM EN_H BIAS_OK CLK_OK SW PG NG AVIN AGND PVIN PGND

* clock buffer
XMCK1N CK1 CLK_H AGND AGND sg13_hv_nmos w=1u l=0.6u
XMCK1P CK1 CLK_H AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMCK2N CK2 CK1 AGND AGND sg13_hv_nmos w=2u l=0.6u
XMCK2P CK2 CK1 AVIN AVIN sg13_hv_pmos w=4u l=0.5u

* blanking delay
XMBD1N BD1 CK2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMBD1P BD1 CK2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCBD1 BD1 AGND cap_cmim w=3u l=3u ; 0.25 ns a stage
XMBD2N BD2 BD1 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMBD2P BD2 BD1 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCBD2 BD2 AGND cap_cmim w=3u l=3u
XMBD3N BD3 BD2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMBD3P BD3 BD2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCBD3 BD3 AGND cap_cmim w=3u l=3u
XMBD4N CKD BD3 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMBD4P CKD BD3 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMBD5N CKDN CKD AGND AGND sg13_hv_nmos w=1u l=0.6u
XMBD5P CKDN CKD AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* blank = CK2 and not CKD
XMBKAN BLKN CK2 BKX AGND sg13_hv_nmos w=2u l=0.6u
XMBKBN BKX CKDN AGND AGND sg13_hv_nmos w=2u l=0.6u
XMBKAP BLKN CK2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMBKBP BLKN CKDN AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMBK2N BLANK BLKN AGND AGND sg13_hv_nmos w=3u l=0.6u
XMBK2P BLANK BLKN AVIN AVIN sg13_hv_pmos w=6u l=0.5u

* set = CK2 and CKD
XMSTAN SETN CK2 STX AGND sg13_hv_nmos w=4u l=0.6u
XMSTBN STX CKD AGND AGND sg13_hv_nmos w=4u l=0.6u
XMSTAP SETN CK2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMSTBP SETN CKD AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMST2N SET SETN AGND AGND sg13_hv_nmos w=3u l=0.6u
XMST2P SET SETN AVIN AVIN sg13_hv_pmos w=6u l=0.5u

* PWM latch, reset dominant: Q = not(BLANK or PWM) and (SET or Q)
XMLXAN LX SET AGND AGND sg13_hv_nmos w=2u l=0.6u
XMLXBN LX Q AGND AGND sg13_hv_nmos w=2u l=0.6u
XMLXAP LXP SET AVIN AVIN sg13_hv_pmos w=8u l=0.5u
XMLXBP LX Q LXP AVIN sg13_hv_pmos w=8u l=0.5u
XMLQAN Q LX AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLQBN Q BLANK AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLQCN Q PWM AGND AGND sg13_hv_nmos w=3u l=0.6u
XMLQAP LQ1 PWM AVIN AVIN sg13_hv_pmos w=16u l=0.5u
XMLQBP LQ2 BLANK LQ1 AVIN sg13_hv_pmos w=16u l=0.5u
XMLQCP Q LX LQ2 AVIN sg13_hv_pmos w=16u l=0.5u
XMQBN QN Q AGND AGND sg13_hv_nmos w=3u l=0.6u
XMQBP QN Q AVIN AVIN sg13_hv_pmos w=6u l=0.5u

* enable = EN_H and BIAS_OK and CLK_OK
XMEAN ENAN EN_H EA1 AGND sg13_hv_nmos w=3u l=0.6u
XMEBN EA1 BIAS_OK EA2 AGND sg13_hv_nmos w=3u l=0.6u
XMECN EA2 CLK_OK AGND AGND sg13_hv_nmos w=3u l=0.6u
XMEAP ENAN EN_H AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMEBP ENAN BIAS_OK AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMECP ENAN CLK_OK AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMEN2N ENA ENAN AGND AGND sg13_hv_nmos w=2u l=0.6u
XMEN2P ENA ENAN AVIN AVIN sg13_hv_pmos w=4u l=0.5u

* start flag: FLAG = ENA and (Q or FLAG), keeps the low side off until the first high-side pulse
XMFYAN FY Q AGND AGND sg13_hv_nmos w=1u l=0.6u
XMFYBN FY FLAG AGND AGND sg13_hv_nmos w=1u l=0.6u
XMFYAP FYP Q AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMFYBP FY FLAG FYP AVIN sg13_hv_pmos w=4u l=0.5u
XMFFAN FLAG FY AGND AGND sg13_hv_nmos w=1u l=0.6u
XMFFBN FLAG ENAN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMFFAP FFP ENAN AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMFFBP FLAG FY FFP AVIN sg13_hv_pmos w=4u l=0.5u

* requests: HSN low = high side on, LSN low = low side on
XMHRAN HSN Q HR1 AGND sg13_hv_nmos w=10u l=0.6u
XMHRBN HR1 ENA AGND AGND sg13_hv_nmos w=10u l=0.6u
XMHRAP HSN Q AVIN AVIN sg13_hv_pmos w=8u l=0.5u
XMHRBP HSN ENA AVIN AVIN sg13_hv_pmos w=8u l=0.5u
XMLRAN LSN QN LR1 AGND sg13_hv_nmos w=12u l=0.6u
XMLRBN LR1 ENA LR2 AGND sg13_hv_nmos w=12u l=0.6u
XMLRCN LR2 FLAG AGND AGND sg13_hv_nmos w=12u l=0.6u
XMLRAP LSN QN AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMLRBP LSN ENA AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMLRCP LSN FLAG AVIN AVIN sg13_hv_pmos w=4u l=0.5u

* fallback timers, HFB and LFB high about 1.5 ns after each request
XMHF1N HF1 HSN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHF1P HF1 HSN AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCHF1 HF1 AGND cap_cmim w=5u l=5u
XMHF2N HF2 HF1 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHF2P HF2 HF1 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCHF2 HF2 AGND cap_cmim w=5u l=5u
XMHF3N HF3 HF2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHF3P HF3 HF2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCHF3 HF3 AGND cap_cmim w=5u l=5u
XMHF4N HFD HF3 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHF4P HFD HF3 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMHFAN HFB HFD AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHFBN HFB HSN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMHFAP HFB1 HFD AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMHFBP HFB HSN HFB1 AVIN sg13_hv_pmos w=4u l=0.5u

XMLF1N LF1 LSN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLF1P LF1 LSN AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCLF1 LF1 AGND cap_cmim w=5u l=5u
XMLF2N LF2 LF1 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLF2P LF2 LF1 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCLF2 LF2 AGND cap_cmim w=5u l=5u
XMLF3N LF3 LF2 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLF3P LF3 LF2 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XCLF3 LF3 AGND cap_cmim w=5u l=5u
XMLF4N LFD LF3 AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLF4P LFD LF3 AVIN AVIN sg13_hv_pmos w=2u l=0.5u
XMLFAN LFB LFD AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLFBN LFB LSN AGND AGND sg13_hv_nmos w=1u l=0.6u
XMLFAP LFB1 LFD AVIN AVIN sg13_hv_pmos w=4u l=0.5u
XMLFBP LFB LSN LFB1 AVIN sg13_hv_pmos w=4u l=0.5u

* high-side taper, THP and THN high = on
XMTH1N TH1 HSN PGND PGND sg13_hv_nmos w=10u l=0.45u
XMTH1P TH1 HSN PVIN PVIN sg13_hv_pmos w=20u l=0.40u
XMTH2N TH2 TH1 PGND PGND sg13_hv_nmos w=60u l=0.45u ng=6
XMTH2P TH2 TH1 PVIN PVIN sg13_hv_pmos w=120u l=0.40u ng=12

* Split last taper stage: THN falls before THP, so MTPH is off before MPUH
* turns on, and THP rises before THN. This removes the final-stage crowbar.
XMTHPN THP TH2 PGND PGND sg13_hv_nmos w=60u l=0.45u ng=6 ; slow fall
XMTHPP THP TH2 PVIN PVIN sg13_hv_pmos w=200u l=0.40u ng=20
XMTHNN THN TH2 PGND PGND sg13_hv_nmos w=100u l=0.45u ng=10
XMTHNP THN TH2 PVIN PVIN sg13_hv_pmos w=60u l=0.40u ng=6 ; slow rise

* high-side final stage
* The pull-down is released by SW itself: MRH conducts only once SW has risen.
XMPUH PG THP PVIN PVIN sg13_hv_pmos w=1000u l=0.40u ng=100 ; PG rise about 0.3 ns into 19 pF
XMRH PG SW NH PGND sg13_hv_nmos w=600u l=0.45u ng=60 ; SW release
XMFH PG FBH NH PGND sg13_hv_nmos w=200u l=0.45u ng=20 ; fallback, hard-switched edges
XMTPH NH THN PGND PGND sg13_hv_nmos w=600u l=0.45u ng=60

* high-side fallback interlock: FBH = HFB and NG low
XMNGSN NGL NG PGND PGND sg13_hv_nmos w=4u l=0.45u ; low threshold, NG well off
XMNGSP NGL NG PVIN PVIN sg13_hv_pmos w=1u l=0.40u
XMFHAN FHN HFB FHX PGND sg13_hv_nmos w=4u l=0.45u
XMFHBN FHX NGL PGND PGND sg13_hv_nmos w=4u l=0.45u
XMFHAP FHN HFB PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMFHBP FHN NGL PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMFH2N FBH FHN PGND PGND sg13_hv_nmos w=20u l=0.45u ng=2
XMFH2P FBH FHN PVIN PVIN sg13_hv_pmos w=40u l=0.40u ng=4

* low-side taper, TLP and TLN low = on
XMTL1N TL1 LSN PGND PGND sg13_hv_nmos w=5u l=0.45u
XMTL1P TL1 LSN PVIN PVIN sg13_hv_pmos w=10u l=0.40u
XMTL2N TL2 TL1 PGND PGND sg13_hv_nmos w=20u l=0.45u ng=2
XMTL2P TL2 TL1 PVIN PVIN sg13_hv_pmos w=40u l=0.40u ng=4
XMTL3N TL3 TL2 PGND PGND sg13_hv_nmos w=70u l=0.45u ng=7
XMTL3P TL3 TL2 PVIN PVIN sg13_hv_pmos w=140u l=0.40u ng=14

* Split last taper stage: TLP rises before TLN and TLN falls before TLP.
XMTLPN TLP TL3 PGND PGND sg13_hv_nmos w=120u l=0.45u ng=12 ; slow fall
XMTLPP TLP TL3 PVIN PVIN sg13_hv_pmos w=400u l=0.40u ng=40
XMTLNN TLN TL3 PGND PGND sg13_hv_nmos w=80u l=0.45u ng=8
XMTLNP TLN TL3 PVIN PVIN sg13_hv_pmos w=40u l=0.40u ng=4 ; slow rise

* low-side final stage
* The pull-up is released by SW itself: MRL conducts only once SW has fallen.
XMPDL NG TLN PGND PGND sg13_hv_nmos w=400u l=0.45u ng=40 ; NG fall about 0.3 ns into 11 pF
XMTPL PL TLP PVIN PVIN sg13_hv_pmos w=2000u l=0.40u ng=200 ; in series, twice the width
XMRL NG SW PL PVIN sg13_hv_pmos w=2000u l=0.40u ng=200 ; SW release, NG rise about 0.1 ns
XMFL NG FBLN PL PVIN sg13_hv_pmos w=400u l=0.40u ng=40 ; fallback, hard-switched edges

* low-side fallback interlock: FBLN low = LFB and PG high
XMPGSN PGHN PG PGND PGND sg13_hv_nmos w=1u l=0.45u ; high threshold, PG well off
XMPGSP PGHN PG PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMPGS2N PGH PGHN PGND PGND sg13_hv_nmos w=2u l=0.45u
XMPGS2P PGH PGHN PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMFLAN FLN LFB FLX PGND sg13_hv_nmos w=4u l=0.45u
XMFLBN FLX PGH PGND PGND sg13_hv_nmos w=4u l=0.45u
XMFLAP FLN LFB PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMFLBP FLN PGH PVIN PVIN sg13_hv_pmos w=4u l=0.40u
XMFL2N FL2 FLN PGND PGND sg13_hv_nmos w=8u l=0.45u
XMFL2P FL2 FLN PVIN PVIN sg13_hv_pmos w=16u l=0.40u
XMFL3N FBLN FL2 PGND PGND sg13_hv_nmos w=40u l=0.45u ng=4
XMFL3P FBLN FL2 PVIN PVIN sg13_hv_pmos w=80u l=0.40u ng=8

* wire loads
XCWTHP THP PGND cparasitic c=50f
XCWTLP TLP PGND cparasitic c=50f
XCWSW SW PGND cparasitic c=50f
.ends pmos_dead_time_driver

* sense_divider: compensated divide-by-two of the sensed output

.subckt sense_divider VOUT_S SENSE AGND

* upper leg, four rppd units
XRT1 VOUT_S top1 AGND rppd w=1u l=38.5u b=0 ; shared 10k unit, see compensator
XRT2 top1 top2 AGND rppd w=1u l=38.5u b=0
XRT3 top2 top3 AGND rppd w=1u l=38.5u b=0
XRT4 top3 SENSE AGND rppd w=1u l=38.5u b=0

* lower leg, four rppd units
XRB1 SENSE bot1 AGND rppd w=1u l=38.5u b=0
XRB2 bot1 bot2 AGND rppd w=1u l=38.5u b=0
XRB3 bot2 bot3 AGND rppd w=1u l=38.5u b=0
XRB4 bot3 AGND AGND rppd w=1u l=38.5u b=0

* speed-up capacitors
* The lower capacitor is smaller by the load on SENSE (two window comparator
* gates, the soft-start switch and the route), so the two legs keep equal time
* constants and a fast droop passes at the DC ratio.
XCT VOUT_S SENSE cap_cmim w=36.5u l=36.5u ; 2.0 pF
XCB SENSE AGND cap_cmim w=35.3u l=35.3u   ; 1.87 pF, 0.13 pF load allowance
XCW SENSE AGND cparasitic c=30f

.ends sense_divider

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
* The lower capacitor is smaller by the load on SENSE (two 80 um2 window
* comparator gates, the soft-start switch and the route), so both legs keep
* equal time constants and a fast droop passes at the DC ratio.
XCT VOUT_S SENSE cap_cmim w=44.7u l=44.7u ; 3.0 pF, swamps the comparator kickback
XCB SENSE AGND cap_cmim w=42u l=42u       ; 2.65 pF, 0.35 pF load allowance
XCW SENSE AGND cparasitic c=30f

.ends sense_divider

* sense_divider: compensated divide-by-two of the sensed output

.subckt sense_divider VOUT_S SENSE AGND

* two equal legs, each four 10k units of the compensator drawn as one device
* (four unit lengths plus three contact pairs, 39.8k)
XRT VOUT_S SENSE AGND rppd w=1u l=154.81u b=0
XRB SENSE AGND AGND rppd w=1u l=154.81u b=0

* speed-up capacitors
* The lower capacitor is smaller by the load on SENSE (the input gates of both
* window comparators, the soft-start switch and the route), so both legs keep
* equal time constants and a fast droop passes at the DC ratio.
XCT VOUT_S SENSE cap_cmim w=44.7u l=44.7u ; 3.0 pF, swamps the comparator kickback
XCB SENSE AGND cap_cmim w=38.5u l=38.5u   ; 2.23 pF, 0.77 pF load allowance
XCW SENSE AGND cparasitic c=30f

.ends sense_divider

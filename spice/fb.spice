* fb: feedback divider of the gain stage, G = 1 + R2/R1 = 5
.subckt fb OUT FB AVSS

* five equal units, so the ratio holds through sheet resistance, heads and temperature;
* 1 MOhm in all loads the output stage lightly (0.15 to 0.4 uA)
XR2A OUT N1 AVSS rppd w=0.5u l=384u    ; R2 unit 1 of 4, about 200 kOhm
XR2B N1 N2 AVSS rppd w=0.5u l=384u     ; R2 unit 2 of 4
XR2C N2 N3 AVSS rppd w=0.5u l=384u     ; R2 unit 3 of 4
XR2D N3 FB AVSS rppd w=0.5u l=384u     ; R2 unit 4 of 4
XR1 FB AVSS AVSS rppd w=0.5u l=384u    ; R1, the same unit

* feed-forward across R2: FB's wiring (about 55 fF against 160 kOhm on the first, straight
* drawing; 20 fF folded) puts a pole near the loop's second one. 24 fF across 800 kOhm lets the
* divider lead from about 8 MHz. More is not better: the closed loop's peaking near 1 MHz lifts
* the hold ripple's crests at VD, which a downward tone start needs, and 45 fF (62 to 65 deg on
* the straight drawing) missed the second crest at slow (2.1 us)
XCF FB OUT cap_cmim w=4u l=4u          ; top plate on FB, bottom plate (substrate side) on the driven VD
.ends fb

* fb: feedback divider of the gain stage, G = 1 + R2/R1 = 5
* Five equal rppd units (w=0.5u l=384u, about 200 kOhm each): R2 = four in series,
* R1 = one, so the ratio holds through sheet resistance, heads and temperature.
* 1 MOhm in all: 0.15 uA at VD = 0.15 V, 0.4 uA at 0.4 V; it loads the output stage
* lightly (gain). 160 kOhm and a few tens of fF at FB keep its pole near 10 MHz or
* more, well above the 0.4 MHz loop crossing (included in the phase margin bench).
.subckt fb OUT FB AVSS
XR2A OUT N1 AVSS rppd w=0.5u l=384u    ; R2 unit 1 of 4
XR2B N1 N2 AVSS rppd w=0.5u l=384u     ; R2 unit 2 of 4
XR2C N2 N3 AVSS rppd w=0.5u l=384u     ; R2 unit 3 of 4
XR2D N3 FB AVSS rppd w=0.5u l=384u     ; R2 unit 4 of 4
XR1 FB AVSS AVSS rppd w=0.5u l=384u    ; R1, the same unit
.ends fb

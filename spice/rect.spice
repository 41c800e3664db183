* rect: DTMOS half-wave rectifier with its hold capacitor (used twice: main and replica).
* The diode is an sg13_lv_pmos with gate, drain and its own n-well tied to OUT, source on IN:
* with V_GB = 0 the channel and the source-well junction conduct in parallel and follow
* I = Is*(exp(v/phit) - 1) with n close to 1 in weak inversion. For a tone of peak Vp on IN
* the hold node settles at VO = VIN + n*phit*ln[I0(Vp/n*phit)/(1 + IL/Is)] (Cardoso et al.,
* "Analysis of the rectifier circuit valid down to its low-voltage limit", IEEE TCAS-I 2011);
* the replica, with the same IL and no tone, removes the IL/Is term.
*
* Sizing (design review R1, R3), measured with the DC bench benches/dtmos_dc.sp:
*   Is (W/L = 4) 8.3 pA at tt 27 C, 0.30 pA at slow (ss, 0 C), 0.60 nA at fast (ff, 85 C);
*   n 1.01 to 1.02; with IL = 10.75 nA (bias) Is/IL is 0.050 at fast (<= 0.2);
*   VO quiet = VB - IL*Rb - n*phit*ln(1+IL/Is): 0.255 V at tt, 0.19 V at slow (>= 0.17 V),
*   0.35 V at fast.
*   Ch_eff = hold cap + diode + gain-stage pair-A gates + wiring: 0.5 to 0.7 pF (R1).
.subckt rect IN OUT AVSS
* DTMOS: W/L = 4 keeps Is between the R3 bounds at both ends; W*L = 25 um^2 for matching.
* Drawn as two fingers of half width, each in its own n-well, in the row A B B A with the
* other rectifier's fingers
XD1 OUT OUT IN OUT sg13_lv_pmos w=5u l=2.5u ng=1    ; finger 1 of 2
XD2 OUT OUT IN OUT sg13_lv_pmos w=5u l=2.5u ng=1    ; finger 2 of 2
* hold: 0.54 pF; with about 15 fF of diode, 56 fF of gain-stage pair-A gate and 5 fF of wiring
* Ch_eff is about 0.62 pF: attack 0.42*n*phit*Ch_eff/IL about 0.63 us (R1)
XCH OUT AVSS cap_cmim w=19u l=19u
.ends rect

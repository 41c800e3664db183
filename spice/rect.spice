* rect: DTMOS half-wave rectifier with its hold capacitor, used as main and replica
.subckt rect IN OUT AVSS

* DTMOS diode: gate, drain and its own n-well on OUT, so the channel and the source-well
* junction conduct together with n close to 1. W/L = 4 keeps Is/IL <= 0.2 at fast, 85 C and
* the replica's hold level >= 0.17 V at slow, 0 C (Is 8.3 pA at tt, 0.3 pA at slow, 0.6 nA
* at fast); W*L = 25 um^2 for matching. Two fingers of half width, each in its own n-well, in
* the row A B B A with the other rectifier's fingers
XD1 OUT OUT IN OUT sg13_lv_pmos w=5u l=2.5u ng=1    ; finger 1 of 2
XD2 OUT OUT IN OUT sg13_lv_pmos w=5u l=2.5u ng=1    ; finger 2 of 2

* hold cap: with 15 fF of diode, 56 fF of gain-stage pair-A gate, 35 fF of drawn wiring and
* 37 fF of n-well junction, Ch_eff is about 0.58 pF and the attack 0.42*n*phit*Ch_eff/IL about
* 0.58 us. The first cut's 19u x 19u (0.54 pF) gave 0.72 pF once drawn with the first core's
* 71 fF of wiring, and a tone that starts downward was then flagged only at 2.1 us at slow
XCH OUT AVSS cap_cmim w=17u l=17u                    ; 0.43 pF
.ends rect

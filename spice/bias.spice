* bias: IBIAS (1 uA into the pin) mirrored into the two IL sinks and the PMOS bias line PB

.subckt bias AVDD AVSS IBIAS ILM ILR PB
* input diode: 31 units, 1 uA in weak inversion (VGS 0.09 V at fast, 0.23 V at slow), drawn
* in rows interleaved with XN3's units above the IL sinks
XN0A NB NB AVSS AVSS sg13_lv_nmos w=32u l=10u ng=16    ; 16 units
XN0B NB NB AVSS AVSS sg13_lv_nmos w=30u l=10u ng=15    ; 15 units
* its cascode diode: lifts IBIAS by one VGS so that XN3's drain sits at XN0's. Without it, at
* fast (85 C) XN3's 0.7 V more drain voltage gave PB about 40% more than 1 uA (drain-induced
* barrier lowering in weak inversion), and the gain stage's fold left pair B no headroom.
* Four units each, drawn interleaved with XN3C's
XN0C1 IBIAS IBIAS NB AVSS sg13_lv_nmos w=5u l=2u ng=1
XN0C2 IBIAS IBIAS NB AVSS sg13_lv_nmos w=5u l=2u ng=1
XN0C3 IBIAS IBIAS NB AVSS sg13_lv_nmos w=5u l=2u ng=1
XN0C4 IBIAS IBIAS NB AVSS sg13_lv_nmos w=5u l=2u ng=1
* decoupling of the mirror gate line: 0.3 pF keeps pin noise and ripple off both sinks alike
XC0 NB AVSS cap_cmim w=14u l=14u
* IL sinks
* every mirror NMOS is a 2u x 10u unit, so the ratio holds over corners: 3 units in series
* against the diode's 31 in parallel give IL = 1 uA x 0.0667/6.2 = 10.75 nA, which sets the hold
* node's attack 0.42*n*phit*Ch_eff/IL near 0.63 us (8 nA flagged a downward start only after
* 2.05 us at tt); more IL means more hold ripple at 1 MHz. Each sink is three separate instances
* (60 um^2 of gate), sigma(dIL/IL) about 1.7% with an estimated A_VT of 4 mV um, and it stays
* saturated down to about 0.12 V on ILM and ILR
XN1A ILM NB n1a AVSS sg13_lv_nmos w=2u l=10u ng=1       ; main sink, top unit: sets the output resistance
XN1B n1a NB n1b AVSS sg13_lv_nmos w=2u l=10u ng=1
XN1C n1b NB AVSS AVSS sg13_lv_nmos w=2u l=10u ng=1
XN2A ILR NB n2a AVSS sg13_lv_nmos w=2u l=10u ng=1       ; replica sink, the main one's twin
XN2B n2a NB n2b AVSS sg13_lv_nmos w=2u l=10u ng=1
XN2C n2b NB AVSS AVSS sg13_lv_nmos w=2u l=10u ng=1
* 1 uA copy for the PMOS bias line: the diode's twin (31 units) under the cascode's twin
XN3 N3 NB AVSS AVSS sg13_lv_nmos w=62u l=10u ng=31
XN3C1 PB IBIAS N3 AVSS sg13_lv_nmos w=5u l=2u ng=1
XN3C2 PB IBIAS N3 AVSS sg13_lv_nmos w=5u l=2u ng=1
XN3C3 PB IBIAS N3 AVSS sg13_lv_nmos w=5u l=2u ng=1
XN3C4 PB IBIAS N3 AVSS sg13_lv_nmos w=5u l=2u ng=1
* PMOS diode: the gain stage's current sources copy it with l = 4 um (1 uA for each 2 um)
XP0 PB PB AVDD AVDD sg13_lv_pmos w=2u l=4u ng=1
* PB decoupled to AVDD (design review R7): the sources' gates follow supply ripple, so their
* currents do not
XC1 PB AVDD cap_cmim w=10u l=10u
.ends bias

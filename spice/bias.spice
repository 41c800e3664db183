* bias: distributes the external bias current (IBIAS, 1 uA into the pin).
* IBIAS feeds an NMOS diode; two matched sinks copy it down to IL = 10.75 nA for the main and
* replica hold nodes (ILM, ILR); a 1 uA copy feeds the PMOS diode PB that biases the gain
* stage (its current sources copy PB with l = 4 um, 1 uA for each 2 um of width).
*
* The mirror NMOS are 2 um x 10 um units (same W and L per finger, so the ratio holds over
* corners; the two cascode diodes XN0C, XN3C are a matched pair of their own):
*   diode: 31 units in parallel (W/L = 6.2); IL sink: 3 units in series (W/L = 0.0667);
*   IL = 1 uA * 0.0667/6.2 = 10.75 nA. Both run at about the same inversion level.
* IL sets the hold node's attack, 0.42*n*phit*Ch_eff/IL = 0.63 us with Ch_eff 0.62 pF: with
* 8 nA (4 units) a tone starting downward was flagged after 2.05 us at tt (limit 2 us);
* 10.75 nA brought it to 1.30 us. More IL means more hold ripple (IL*T/Ch_eff) at 1 MHz.
* Each IL sink is 3 separate instances (60 um^2 of gate) so the two sinks draw apart and
* average: sigma(dIL/IL) about 1.7 % with A_VT about 4 mV um (an estimate, not a kit figure).
* The sinks stay saturated down to about 0.12 V on ILM/ILR (4*phit plus the stack's drop).
.subckt bias AVDD AVSS IBIAS ILM ILR PB
* input diode: 31 units, 1 uA in weak inversion (VGS 0.09 V at fast, 0.23 V at slow), drawn
* as two halves either side of the IL sinks
XN0A NB NB AVSS AVSS sg13_lv_nmos w=32u l=10u ng=16    ; 16 units, left of the sinks
XN0B NB NB AVSS AVSS sg13_lv_nmos w=30u l=10u ng=15    ; 15 units, right of the sinks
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
* main IL sink: 3 units in series, the top one sets the output resistance
XN1A ILM NB n1a AVSS sg13_lv_nmos w=2u l=10u ng=1
XN1B n1a NB n1b AVSS sg13_lv_nmos w=2u l=10u ng=1
XN1C n1b NB AVSS AVSS sg13_lv_nmos w=2u l=10u ng=1
* replica IL sink: the twin of the main one
XN2A ILR NB n2a AVSS sg13_lv_nmos w=2u l=10u ng=1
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

* ladder: threshold string and 5-bit trim selector, written by spice/gen_ladder.py

* 2:1 mux, Y = S ? A1 : A0
.subckt ladder_mux2 A0 A1 Y S SB AVSS
XN0 A0 SB Y AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; taps at 0.17-0.33 V: 2-3.5 kOhm at tt, 8 kOhm at slow, against 37 kOhm of string
XN1 A1 S Y AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ladder_mux2

.subckt ladder VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH

* outer stretches
* Each is one bent piece, since a piece instead of 92 units takes about 40% off every
* transient of the macro. Its two heads do not track the body over temperature: VTH(0)/VREF
* moved +0.09% from 27 to 85 C. The model counts (b+1)*l plus 2*weff/kappa + ps a bend, so l
* is set from the straight length that the piece's share of the string needs.
XRA1 AVSS VR AVSS rppd w=1u l=13.575u b=1 ps=0.7u  ; 6.1857 units, 28.94 um straight
XRB1 VR T0 AVSS rppd w=1u l=16.275u b=7 ps=0.7u  ; 30.2770 units, 142.71 um straight
XRC1 T31 VB AVSS rppd w=1u l=13.350u b=7 ps=0.7u  ; 25.3225 units, 119.31 um straight
XRD1 VB VREF AVSS rppd w=1u l=16.660u b=7 ps=0.7u  ; 30.9284 units, 145.79 um straight

* threshold units
* One unit (1213.3 Ohm) a code: VTH(c) = G*(VR + dV(23 mV) + c/31*(dV(70 mV) - dV(23 mV))),
* G = 5, phit = 25.85 mV, 4.8499 mV of VTH a code. Every tap sits half a step
* above it, so the untrimmed 50 mV trip falls between two codes. Built VTH(c)/VREF:
*  0 0.294734   1 0.302818   2 0.310901   3 0.318984
*  4 0.327067   5 0.335150   6 0.343234   7 0.351317
*  8 0.359400   9 0.367483  10 0.375566  11 0.383649
* 12 0.391733  13 0.399816  14 0.407899  15 0.415982
* 16 0.424065  17 0.432149  18 0.440232  19 0.448315
* 20 0.456398  21 0.464481  22 0.472565  23 0.480648
* 24 0.488731  25 0.496814  26 0.504897  27 0.512980
* 28 0.521064  29 0.529147  30 0.537230  31 0.545313
XRT1 T0 T1 AVSS rppd w=1u l=4.45u  ; w=1u keeps a unit's random error well under the 0.2% a tap can afford
XRT2 T1 T2 AVSS rppd w=1u l=4.45u
XRT3 T2 T3 AVSS rppd w=1u l=4.45u
XRT4 T3 T4 AVSS rppd w=1u l=4.45u
XRT5 T4 T5 AVSS rppd w=1u l=4.45u
XRT6 T5 T6 AVSS rppd w=1u l=4.45u
XRT7 T6 T7 AVSS rppd w=1u l=4.45u
XRT8 T7 T8 AVSS rppd w=1u l=4.45u
XRT9 T8 T9 AVSS rppd w=1u l=4.45u
XRT10 T9 T10 AVSS rppd w=1u l=4.45u
XRT11 T10 T11 AVSS rppd w=1u l=4.45u
XRT12 T11 T12 AVSS rppd w=1u l=4.45u
XRT13 T12 T13 AVSS rppd w=1u l=4.45u
XRT14 T13 T14 AVSS rppd w=1u l=4.45u
XRT15 T14 T15 AVSS rppd w=1u l=4.45u
XRT16 T15 T16 AVSS rppd w=1u l=4.45u
XRT17 T16 T17 AVSS rppd w=1u l=4.45u
XRT18 T17 T18 AVSS rppd w=1u l=4.45u
XRT19 T18 T19 AVSS rppd w=1u l=4.45u
XRT20 T19 T20 AVSS rppd w=1u l=4.45u
XRT21 T20 T21 AVSS rppd w=1u l=4.45u
XRT22 T21 T22 AVSS rppd w=1u l=4.45u
XRT23 T22 T23 AVSS rppd w=1u l=4.45u
XRT24 T23 T24 AVSS rppd w=1u l=4.45u
XRT25 T24 T25 AVSS rppd w=1u l=4.45u
XRT26 T25 T26 AVSS rppd w=1u l=4.45u
XRT27 T26 T27 AVSS rppd w=1u l=4.45u
XRT28 T27 T28 AVSS rppd w=1u l=4.45u
XRT29 T28 T29 AVSS rppd w=1u l=4.45u
XRT30 T29 T30 AVSS rppd w=1u l=4.45u
XRT31 T30 T31 AVSS rppd w=1u l=4.45u

* VB decoupling
* 1.54 pF against the 28 kOhm of string at VB puts a pole near 3.7 MHz, below the clock.
XCB VB AVSS cap_cmim w=32u l=32u  ; top plate on VB, so the bottom plate's parasitic sits on AVSS

* TRIM complements
XIN0 TB0 TRIM0 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; static, drives gates only
XIP0 TB0 TRIM0 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1  ; twice the NMOS for a symmetric edge
XIN1 TB1 TRIM1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 TB1 TRIM1 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 TB2 TRIM2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 TB2 TRIM2 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 TB3 TRIM3 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 TB3 TRIM3 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN4 TB4 TRIM4 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP4 TB4 TRIM4 AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* selector tree
* NMOS alone: the taps sit below a PMOS switch's threshold from AVDD. TRIM0 switches the
* leaves and TRIM4 the last stage, so an MSB step moves one switch and the inner nodes
* already hold their taps.
XM0_0 T0 T1 s1_0 TRIM0 TB0 AVSS ladder_mux2
XM0_1 T2 T3 s1_1 TRIM0 TB0 AVSS ladder_mux2
XM0_2 T4 T5 s1_2 TRIM0 TB0 AVSS ladder_mux2
XM0_3 T6 T7 s1_3 TRIM0 TB0 AVSS ladder_mux2
XM0_4 T8 T9 s1_4 TRIM0 TB0 AVSS ladder_mux2
XM0_5 T10 T11 s1_5 TRIM0 TB0 AVSS ladder_mux2
XM0_6 T12 T13 s1_6 TRIM0 TB0 AVSS ladder_mux2
XM0_7 T14 T15 s1_7 TRIM0 TB0 AVSS ladder_mux2
XM0_8 T16 T17 s1_8 TRIM0 TB0 AVSS ladder_mux2
XM0_9 T18 T19 s1_9 TRIM0 TB0 AVSS ladder_mux2
XM0_10 T20 T21 s1_10 TRIM0 TB0 AVSS ladder_mux2
XM0_11 T22 T23 s1_11 TRIM0 TB0 AVSS ladder_mux2
XM0_12 T24 T25 s1_12 TRIM0 TB0 AVSS ladder_mux2
XM0_13 T26 T27 s1_13 TRIM0 TB0 AVSS ladder_mux2
XM0_14 T28 T29 s1_14 TRIM0 TB0 AVSS ladder_mux2
XM0_15 T30 T31 s1_15 TRIM0 TB0 AVSS ladder_mux2
XM1_0 s1_0 s1_1 s2_0 TRIM1 TB1 AVSS ladder_mux2
XM1_1 s1_2 s1_3 s2_1 TRIM1 TB1 AVSS ladder_mux2
XM1_2 s1_4 s1_5 s2_2 TRIM1 TB1 AVSS ladder_mux2
XM1_3 s1_6 s1_7 s2_3 TRIM1 TB1 AVSS ladder_mux2
XM1_4 s1_8 s1_9 s2_4 TRIM1 TB1 AVSS ladder_mux2
XM1_5 s1_10 s1_11 s2_5 TRIM1 TB1 AVSS ladder_mux2
XM1_6 s1_12 s1_13 s2_6 TRIM1 TB1 AVSS ladder_mux2
XM1_7 s1_14 s1_15 s2_7 TRIM1 TB1 AVSS ladder_mux2
XM2_0 s2_0 s2_1 s3_0 TRIM2 TB2 AVSS ladder_mux2
XM2_1 s2_2 s2_3 s3_1 TRIM2 TB2 AVSS ladder_mux2
XM2_2 s2_4 s2_5 s3_2 TRIM2 TB2 AVSS ladder_mux2
XM2_3 s2_6 s2_7 s3_3 TRIM2 TB2 AVSS ladder_mux2
XM3_0 s3_0 s3_1 s4_0 TRIM3 TB3 AVSS ladder_mux2
XM3_1 s3_2 s3_3 s4_1 TRIM3 TB3 AVSS ladder_mux2
XM4_0 s4_0 s4_1 VTH TRIM4 TB4 AVSS ladder_mux2

.ends ladder

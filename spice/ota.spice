* ota: differential-difference amplifier of the gain stage
.subckt ota AVDD AVSS INAP INAN INBP INBN OUT PB

* tails
* Each tail is a long source-side unit under a wide, short drain-side unit sharing its gate,
* so the lower unit cascodes the upper. Pair A's source sits 0.16 to 0.32 V above pair B's,
* and with two equal 4u x 4u units the tails then differed by 0.6% at 1.08 V (gain error
* -0.63% at ff, 85 C); the composite keeps W/L near the PB diode's.
XTA1 TA PB AVDD AVDD sg13_lv_pmos w=4.4u l=8u ng=1    ; pair A tail, source unit: 0.97 to 1.01 uA, 35 um^2 for the tails' match
XTA2 SA PB TA AVDD sg13_lv_pmos w=10u l=1u ng=1       ; pair A tail, cascoding unit
XTB1 TB PB AVDD AVDD sg13_lv_pmos w=4.4u l=8u ng=1    ; pair B tail, twin of XTA1
XTB2 SB PB TB AVDD sg13_lv_pmos w=10u l=1u ng=1       ; pair B tail, twin of XTA2

* pair A, hold nodes at 0.17 to 0.35 V
* Each pair device is four w=1u units, drawn as a common-centroid quad (ABBA over BAAB), in
* a well tied to its common source, so both pairs have the same n and gm_A = gm_B.
* 5u x 5u pairs delayed a downward tone start to 2.05 us at slow, 6u x 6u cost 3 deg.
XA1A X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1     ; W/L = 1: Vsg near 0.43 V leaves the tail 0.24 V at slow with 0.35 V inputs; 16 um^2 a device, 0.78 mV sigma in dV
XA1B X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1C X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1D X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2A X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1     ; replica hold node, twin of XA1
XA2B X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2C X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2D X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1

* pair B, VR and FB near 30 mV
XB1A X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1     ; VR side, same device as pair A; source 0.37 V at ff, 85 C
XB1B X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1C X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1D X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2A X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1     ; FB side, the feedback input
XB2B X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2C X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2D X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1

* fold sinks
* Their current is 3.3 gm_A in gm, so their threshold mismatch is bought down with area:
* 405 um^2 each in three separate series units, about 0.9 mV sigma in dV (4.3 mV at 6u x 4u).
XS1A X1 VN S1 AVSS sg13_lv_nmos w=18u l=7.5u ng=2     ; X1 sink, top unit: 1.24 uA, W/L 0.8 overall, near weak inversion
XS1B S1 VN S1B AVSS sg13_lv_nmos w=18u l=7.5u ng=2    ; X1 sink, middle unit
XS1C S1B VN AVSS AVSS sg13_lv_nmos w=18u l=7.5u ng=2  ; X1 sink, bottom unit
XS2A X2 VN S2 AVSS sg13_lv_nmos w=18u l=7.5u ng=2     ; X2 sink, twin of XS1A
XS2B S2 VN S2B AVSS sg13_lv_nmos w=18u l=7.5u ng=2    ; X2 sink, twin of XS1B
XS2C S2B VN AVSS AVSS sg13_lv_nmos w=18u l=7.5u ng=2  ; X2 sink, twin of XS1C

* cascodes
XC1 Y1 VC X1 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.26 to 0.28 uA, l=4u for output resistance; X1 side drives Y1
XC2 YD VC X2 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; X2 side feeds the mirror diode

* mirror load
XP1 Y1 YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; l=8u for output resistance and match; a larger mirror lowers its pole at YD and costs phase margin
XP2 YD YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; mirror diode

* second stage
* The output device runs at about twice the mirror's current density, so Y1 sits some 70 mV
* below YD; the cascodes keep the systematic offset under 0.75 mV.
XM2 OUT Y1 AVDD AVDD sg13_lv_pmos w=6u l=8u ng=1      ; output device, 1.73 uA at VD = 0.15 V; 5u at this current moved the offset to -0.88 mV at ff, 85 C, 1.08 V
XL2 OUT VL AVSS AVSS sg13_lv_nmos w=4u l=4u ng=1      ; output sink, 1.58 uA: its gm keeps the output pole clear of the crossing (2u gave 60.4 deg at tt)

* compensation
* Indirect: the top plate on the fold node X1 (about 1/gm of XC1), the bottom plate with its
* substrate capacitance on the driven OUT. Y1 then carries only the output device's gate and
* the mirror, follows an AVDD step, and the output device's Vsg stays put (a Miller cap on
* Y1 let a 60 mV AVDD step kick VD by some 45 mV). No right half-plane zero, no nulling resistor.
XCC X1 OUT cap_cmim w=15u l=15u                       ; about 0.34 pF: 0.43 pF (17u) and 0.38 pF (16u) let a downward tone start flag only at its third crest (2.0 and 1.9 us at slow)

* sink bias
XPN VN PB AVDD AVDD sg13_lv_pmos w=1.2u l=4u ng=1     ; 0.64 uA into the VN diode: sinks at 1.24 uA, 0.29 uA folded up
XNNA VN VN NN AVSS sg13_lv_nmos w=9u l=7.5u ng=1      ; sink diode, top unit: one finger of the sinks' two, so they take twice its current
XNNB NN VN NNB AVSS sg13_lv_nmos w=9u l=7.5u ng=1     ; sink diode, middle unit
XNNC NNB VN AVSS AVSS sg13_lv_nmos w=9u l=7.5u ng=1   ; sink diode, bottom unit

* cascode bias
* The fold nodes sit at Vgs(XND), which falls with the devices as pair B's source does:
* 0.14 V at ff, 85 C, 0.21 V at tt, 0.25 V at ss, 0 C. A 300 kOhm rppd here put them at
* 0.14 to 0.19 V with the passives, and pair B kept 8 mV at ff with wcs passives.
XPC VC PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.54 uA into the VC branch
XNC VC VC NR AVSS sg13_lv_nmos w=8u l=4u ng=2         ; twice XC1's W at about twice its current: Vgs(XNC) = Vgs(XC1), so X1 = NR
XND NR NR AVSS AVSS sg13_lv_nmos w=6u l=4u ng=1       ; fold-node level: 5u left pair B 44 mV of headroom at ff, 85 C; 8u let the sinks fall out of saturation (gain error -1.2%)

* output sink bias
XPL VL PB AVDD AVDD sg13_lv_pmos w=1.4u l=4u ng=1     ; 0.76 uA into the output sink's diode: 0.9 deg more margin than 1u at tt, 1.8 at fast
XNL VL VL AVSS AVSS sg13_lv_nmos w=2u l=4u ng=1       ; output sink diode; its own, since the fold sinks' VN comes from long series units
.ends ota

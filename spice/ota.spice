* ota: differential-difference amplifier of the gain stage (second cut, schematic)
* OUT rises with (INAP - INAN) + (INBP - INBN). Two equal PMOS pairs, each on its own
* tail and in its own n-well tied to its common source (no body effect, the same n), so
* gm_A = gm_B and the closed-loop gain from pair A is 1 + R2/R1 of fb. Both pairs fold
* into NMOS cascode sources held near 0.16 V; a PMOS mirror turns the folded currents
* into one output Y1; a PMOS common-source stage with an NMOS sink drives OUT.
* Compensation is indirect: the cap runs from OUT to the cascode source X1, a low-impedance
* node, and its current reaches Y1 through XC1. Y1 then carries only the output device's
* gate (to AVDD and its n-well), the mirror (AVDD-referred) and a few fF to ground, so it
* follows an AVDD step and the output device's Vsg stays put; with a Miller cap on Y1
* (first cut) Y1 was held to OUT and a 60 mV AVDD step kicked VD by some 45 mV.
* Currents at tt (PB copies: 1 uA per w=2u at l=4u): tails 2 x 0.95 uA, folded branches
* 2 x 0.29 uA, bias branches 0.64 + 0.54 + 0.54 uA, output 1.34 uA (feedback current
* included): 5.5 uA.
.subckt ota AVDD AVSS INAP INAN INBP INBN OUT PB
* tails: each is two w=4u l=4u devices in series (the PB diode's W/L overall); the
* stack's low output conductance keeps the two tails equal although pair A's source
* sits 0.24 V above pair B's, so gm_A = gm_B holds (DC gain within 1% of 1 + R2/R1)
XTA1 TA PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1      ; pair A tail, upper half, 0.95 uA
XTA2 SA PB TA AVDD sg13_lv_pmos w=4u l=4u ng=1        ; pair A tail, lower half
XTB1 TB PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1      ; pair B tail, upper half, twin of XTA1
XTB2 SB PB TB AVDD sg13_lv_pmos w=4u l=4u ng=1        ; pair B tail, lower half
* pair A (hold nodes, 0.17 to 0.35 V): W/L = 1 puts Vsg near 0.43 V, low enough that the
* tail keeps 0.24 V at slow with 0.35 V inputs. 16 um^2 each: each pair refers 0.78 mV
* sigma to dV; about 56 fF seen at each hold node. 5u x 5u pairs delayed a downward tone
* start to 2.05 us at slow, and 6u x 6u pairs cost the loop 3 deg of phase margin
* Each pair device is four w=1u units, drawn as a common-centroid quad (ABBA over BAAB)
XA1A X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1     ; main hold node; INAP up -> less current into X1
XA1B X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1C X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1D X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2A X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1     ; replica hold node, twin of XA1
XA2B X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2C X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2D X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
* pair B (VR and FB, near 30 mV): same device as pair A so gm_B = gm_A; its source sits
* near 0.46 V (0.38 V at fast, 85 C): 0.20 V or more source-drain over the folds
XB1A X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1     ; VR side, same sign as INAP
XB1B X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1C X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1D X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2A X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1     ; FB side, the feedback input
XB2B X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2C X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2D X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
* fold sinks: 1.24 uA each (0.95 uA from the pairs, 0.29 uA folded up), near weak
* inversion as before (W/L = 0.8) so that they stay saturated with the folds at 0.16 V.
* Their current is 3.3 gm_A in gm, so their threshold mismatch is bought down with area:
* 405 um^2 each, three separate series units, about 0.9 mV sigma in dV (4.3 mV at 6u x 4u)
XS1A X1 VN S1 AVSS sg13_lv_nmos w=18u l=7.5u ng=2     ; X1 sink, top unit
XS1B S1 VN S1B AVSS sg13_lv_nmos w=18u l=7.5u ng=2    ; X1 sink, middle unit
XS1C S1B VN AVSS AVSS sg13_lv_nmos w=18u l=7.5u ng=2  ; X1 sink, bottom unit
XS2A X2 VN S2 AVSS sg13_lv_nmos w=18u l=7.5u ng=2     ; X2 sink, twin of XS1A
XS2B S2 VN S2B AVSS sg13_lv_nmos w=18u l=7.5u ng=2    ; X2 sink, twin of XS1B
XS2C S2B VN AVSS AVSS sg13_lv_nmos w=18u l=7.5u ng=2  ; X2 sink, twin of XS1C
* cascodes: l=4u for output resistance; sources at VC - Vgs, set by XNC and XRC
XC1 Y1 VC X1 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.29 uA, X1 side drives Y1
XC2 YD VC X2 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.29 uA, X2 side feeds the mirror diode
* PMOS mirror load: l=8u for output resistance and matching; a larger mirror would lower
* its pole at YD and cost phase margin
XP1 Y1 YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; mirror output into Y1
XP2 YD YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; mirror diode
* second stage: PMOS common source. It runs at about twice the mirror's current density,
* so Y1 sits some 70 mV below YD; the cascodes keep the systematic offset below 0.4 mV.
* The output sink has its own diode (VL), since the fold sinks' VN comes from long
* series units; it stays near weak inversion, saturated down to VD = 0.15 V.
XM2 OUT Y1 AVDD AVDD sg13_lv_pmos w=5u l=8u ng=1      ; output device, 1.34 uA at VD = 0.15 V
XL2 OUT VL AVSS AVSS sg13_lv_nmos w=4u l=4u ng=1      ; output sink, 1.19 uA: its gm keeps the output pole clear of the crossing (2u gave 60.4 deg at tt)
* indirect compensation: the cap's top plate on the fold node X1 (about 1/gm of XC1,
* 140 kOhm), its bottom plate (with its substrate capacitance) on the driven OUT; no right
* half-plane zero, so no nulling resistor
XCC X1 OUT cap_cmim w=15u l=15u                       ; about 0.34 pF: loop crossing near 0.55 MHz, closed-loop -3 dB 1.03 to 1.09 MHz; 0.43 pF (17u) and 0.38 pF (16u) let a downward tone start flag only at its third crest (2.0 and 1.9 us at slow)
* NMOS bias from PB-fed branches
XPN VN PB AVDD AVDD sg13_lv_pmos w=1.2u l=4u ng=1     ; 0.64 uA into the VN diode: sinks at 1.24 uA, 0.29 uA folded up
XNNA VN VN NN AVSS sg13_lv_nmos w=9u l=7.5u ng=1      ; sink diode, top unit: one finger of the sinks' two, so they take twice its current
XNNB NN VN NNB AVSS sg13_lv_nmos w=9u l=7.5u ng=1     ; sink diode, middle unit
XNNC NNB VN AVSS AVSS sg13_lv_nmos w=9u l=7.5u ng=1   ; sink diode, bottom unit
XPC VC PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.54 uA into the VC branch
XNC VC VC NR AVSS sg13_lv_nmos w=8u l=4u ng=2         ; twice XC1's W at about twice its current: Vgs(XNC) = Vgs(XC1)
XRCA NR NRM AVSS rppd w=0.5u l=285u                   ; with XRCB about 300 kOhm x 0.54 uA: folds at 0.16 to 0.17 V over the corners
XRCB NRM AVSS AVSS rppd w=0.5u l=285u                  ; second half, drawn beside the feedback divider
XPL VL PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.54 uA into the output sink's diode
XNL VL VL AVSS AVSS sg13_lv_nmos w=2u l=4u ng=1       ; output sink diode
.ends ota

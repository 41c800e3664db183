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
* 2 x 0.53 uA, NMOS bias 2 x 0.54 uA, output 1.0 uA (feedback current included): 5.1 uA.
.subckt ota AVDD AVSS INAP INAN INBP INBN OUT PB
* tails: each is two w=4u l=4u devices in series (the PB diode's W/L overall); the
* stack's low output conductance keeps the two tails equal although pair A's source
* sits 0.24 V above pair B's, so gm_A = gm_B holds (DC gain within 1% of 1 + R2/R1)
XTA1 TA PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1      ; pair A tail, upper half, 0.95 uA
XTA2 SA PB TA AVDD sg13_lv_pmos w=4u l=4u ng=1        ; pair A tail, lower half
XTB1 TB PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1      ; pair B tail, upper half, twin of XTA1
XTB2 SB PB TB AVDD sg13_lv_pmos w=4u l=4u ng=1        ; pair B tail, lower half
* pair A (hold nodes, 0.17 to 0.35 V): W/L = 1 puts Vsg near 0.43 V, low enough that the
* tail keeps 0.24 V at slow with 0.35 V inputs; 16 um^2 each for matching; about 56 fF
* seen at each hold node
* Each pair device is four w=1u units, drawn as a common-centroid quad (ABBA over BAAB)
XA1A X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1        ; main hold node; INAP up -> less current into X1
XA1B X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1C X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA1D X1 INAP SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2A X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1        ; replica hold node, twin of XA1
XA2B X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2C X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
XA2D X2 INAN SA SA sg13_lv_pmos w=1u l=4u ng=1
* pair B (VR and FB, near 30 mV): same device as pair A so gm_B = gm_A; its source sits
* near 0.46 V (0.38 V at fast, 85 C): 0.20 V or more source-drain over the folds
XB1A X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1        ; VR side, same sign as INAP
XB1B X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1C X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB1D X1 INBP SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2A X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1        ; FB side, the feedback input
XB2B X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2C X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
XB2D X2 INBN SB SB sg13_lv_pmos w=1u l=4u ng=1
* fold sinks: 1.49 uA each (0.95 uA from the pairs + 0.53 uA folded up), gate from the
* VN diode; W/L = 1.5 keeps them near weak inversion, saturated at 0.13 V of drain
XS1 X1 VN AVSS AVSS sg13_lv_nmos w=6u l=4u ng=1       ; fold node X1 sink
XS2 X2 VN AVSS AVSS sg13_lv_nmos w=6u l=4u ng=1       ; fold node X2 sink, twin of XS1
* cascodes: l=4u for output resistance; sources at VC - Vgs, set by XNC and XRC
XC1 Y1 VC X1 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.53 uA, X1 side drives Y1
XC2 YD VC X2 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.53 uA, X2 side feeds the mirror diode
* PMOS mirror load: l=8u for output resistance and matching
XP1 Y1 YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; mirror output into Y1
XP2 YD YD AVDD AVDD sg13_lv_pmos w=2u l=8u ng=1       ; mirror diode
* second stage: PMOS common source at about the mirror's current density, so Y1 sits
* at the mirror diode's voltage YD: XC1 and XC2 see near-equal drains, the folds stay
* equal and the systematic offset stays below 0.3 mV. The NMOS sink at OUT copies VN
* near weak inversion, so OUT goes down to 0.15 V with the sink still saturated.
XM2 OUT Y1 AVDD AVDD sg13_lv_pmos w=5u l=8u ng=1      ; output device, 1.0 uA at VD = 0.15 V
XL2 OUT VN AVSS AVSS sg13_lv_nmos w=4u l=4u ng=1      ; output sink, 0.85 uA
* indirect compensation: the cap's top plate on the fold node X1 (about 1/gm of XC1,
* 90 kOhm), its bottom plate (with its substrate capacitance) on the driven OUT; no right
* half-plane zero, so no nulling resistor
XCC X1 OUT cap_cmim w=15u l=15u                       ; about 0.34 pF: loop crossing near 0.55 MHz, closed-loop -3 dB 1.03 to 1.09 MHz; 0.43 pF (17u) and 0.38 pF (16u) let a downward tone start flag only at its third crest (2.0 and 1.9 us at slow)
* NMOS bias from PB-fed branches
XPN VN PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.54 uA into the VN diode
XNN VN VN AVSS AVSS sg13_lv_nmos w=2u l=2u ng=1       ; sink diode: VN for XS1, XS2 and XL2
XPC VC PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.54 uA into the VC branch
XNC VC VC NR AVSS sg13_lv_nmos w=4u l=4u ng=1         ; copy of XC1 at its current: Vgs(XNC) = Vgs(XC1)
XRCA NR NRM AVSS rppd w=0.5u l=285u                   ; with XRCB about 300 kOhm x 0.54 uA: folds at 0.155 to 0.18 V over the corners
XRCB NRM AVSS AVSS rppd w=0.5u l=285u                  ; second half, drawn beside the feedback divider
.ends ota

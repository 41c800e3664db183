* ota: differential-difference amplifier of the gain stage (second cut, schematic)
* OUT rises with (INAP - INAN) + (INBP - INBN). Two equal PMOS pairs, each on its own
* tail and in its own n-well tied to its common source (no body effect, the same n), so
* gm_A = gm_B and the closed-loop gain from pair A is 1 + R2/R1 of fb. Both pairs fold
* into NMOS cascodes held near 0.16 V; the fold sinks themselves are the mirror (gates on
* the X2 branch's drain YD), fed from above by PB-gated PMOS sources, and the second
* stage is an NMOS common source from AVSS with a PB-gated PMOS pull-up and a Miller cap.
* Supply rejection: every device whose current sets OUT is referred to AVSS (sinks,
* cascodes, output device) or is a PB-gated source (PB is decoupled to AVDD, so their
* currents do not follow AVDD); an AVDD step no longer moves the output device's Vgs.
* Offset: the output device runs at the sinks' current density, so Y1 rests at YD.
* Currents at tt (PB copies: 1 uA per w=2u at l=4u): tails 2 x 0.95 uA, folded branches
* 2 x 0.50 uA, cascode bias 0.51 uA, output pull-up 1.5 uA (feedback current included).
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
XA1 X1 INAP SA SA sg13_lv_pmos w=4u l=4u ng=1         ; main hold node; INAP up -> less current into X1
XA2 X2 INAN SA SA sg13_lv_pmos w=4u l=4u ng=1         ; replica hold node, twin of XA1
* pair B (VR and FB, near 30 mV): same device as pair A so gm_B = gm_A; its source sits
* near 0.46 V (0.38 V at fast, 85 C): 0.20 V or more source-drain over the folds
XB1 X1 INBP SB SB sg13_lv_pmos w=4u l=4u ng=1         ; VR side, same sign as INAP
XB2 X2 INBN SB SB sg13_lv_pmos w=4u l=4u ng=1         ; FB side, the feedback input
* fold sinks, the mirror: 1.45 uA each (0.95 uA from the pairs + 0.50 uA from above),
* gates on YD. W/L = 0.25 lifts their Vgs to 0.34 V (fast) .. 0.42 V (slow), so YD sits
* 0.16 V or more above the folds and XC2 stays saturated; 16 um^2 each for matching
XS1 X1 YD AVSS AVSS sg13_lv_nmos w=2u l=8u ng=1       ; fold node X1 sink, mirror output
XS2 X2 YD AVSS AVSS sg13_lv_nmos w=2u l=8u ng=1       ; fold node X2 sink, mirror input, twin of XS1
* cascodes: l=4u for output resistance; sources at VC - Vgs, set by XNC and XRC
XC1 Y1 VC X1 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.50 uA, X1 side drives Y1
XC2 YD VC X2 AVSS sg13_lv_nmos w=4u l=4u ng=1         ; 0.50 uA, X2 side feeds the sinks' gates
* folded-branch sources from PB: two w=2u l=4u in series (W/L 0.25, 0.50 uA): 16 um^2 for
* matching (their mismatch is offset) and a high output resistance at Y1
XF1A F1 PB AVDD AVDD sg13_lv_pmos w=2u l=4u ng=1      ; Y1 branch source, upper half
XF1B Y1 PB F1 AVDD sg13_lv_pmos w=2u l=4u ng=1        ; Y1 branch source, lower half
XF2A F2 PB AVDD AVDD sg13_lv_pmos w=2u l=4u ng=1     ; YD branch source, upper half, twin of XF1A
XF2B YD PB F2 AVDD sg13_lv_pmos w=2u l=4u ng=1       ; YD branch source, lower half
* second stage: NMOS common source from AVSS, the sinks' device at about their current
* density (1.35 uA at VD = 0.15 V against 1.45 uA), so Y1 rests at YD: XC1 and XC2 see
* near-equal drains and the systematic offset stays small. The pull-up is a PB-gated
* source, so an AVDD step does not change its current. OUT reaches 0.15 V with the
* output device still saturated (moderate inversion) and 0.4 V with 0.6 V over the pull-up.
XM2 OUT Y1 AVSS AVSS sg13_lv_nmos w=2u l=8u ng=1      ; output device, 1.35 uA at VD = 0.15 V, 1.1 uA at 0.4 V
XL2 OUT PB AVDD AVDD sg13_lv_pmos w=3u l=4u ng=1      ; output pull-up, 1.5 uA (fb takes 0.15 to 0.4 uA)
* Miller compensation with a nulling resistor; the cap's top plate faces the resistor,
* its bottom plate (with its substrate capacitance) sits on the driven OUT
XCC YC OUT cap_cmim w=16u l=16u                       ; about 0.38 pF: sets the loop crossing
XRZ Y1 YC AVSS rppd w=0.5u l=230u                     ; about 120 kOhm > 1/gm(XM2): Miller zero into the left half plane
* cascode bias from a PB-fed branch
XPC VC PB AVDD AVDD sg13_lv_pmos w=1u l=4u ng=1       ; 0.5 uA into the VC branch
XNC VC VC NR AVSS sg13_lv_nmos w=4u l=4u ng=1         ; copy of XC1 at its current: Vgs(XNC) = Vgs(XC1)
XRC NR AVSS AVSS rppd w=0.5u l=570u                   ; about 300 kOhm x 0.5 uA: folds at 0.15 to 0.18 V over the corners
* estimated wire loads of the inner nets (until the block is drawn)
XW1 SA AVSS cparasitic c=4f    ; estimated wire load, pair A source and well strap
XW2 SB AVSS cparasitic c=4f    ; estimated wire load, pair B source and well strap
XW3 TA AVSS cparasitic c=1f    ; estimated wire load, tail stack midpoint
XW4 TB AVSS cparasitic c=1f    ; estimated wire load, tail stack midpoint
XW5 X1 AVSS cparasitic c=3f    ; estimated wire load, fold node
XW6 X2 AVSS cparasitic c=3f    ; estimated wire load, fold node
XW7 Y1 AVSS cparasitic c=4f    ; estimated wire load, first-stage output
XW8 YC AVSS cparasitic c=2f    ; estimated wire load, nulling resistor to Miller cap
XW9 YD AVSS cparasitic c=3f    ; estimated wire load, mirror gate line
XW10 F1 AVSS cparasitic c=1f   ; estimated wire load, source stack midpoint
XW11 F2 AVSS cparasitic c=1f  ; estimated wire load, source stack midpoint
XW12 VC AVSS cparasitic c=3f   ; estimated wire load, cascode gate line
XW13 NR AVSS cparasitic c=2f   ; estimated wire load, cascode bias resistor top
.ends ota

* cmp: clocked comparator, FLAG high while INP (VD) is above INN (VTH)

.subckt cmp AVDD AVSS INP INN CLK PB FLAG

* input caps
XCIP INP AVSS cap_cmim w=12u l=12u               ; 0.22 pF on VD, counted in the gain stage's load and its phase margin
XCIN INN AVSS cap_cmim w=12u l=12u               ; same as XCIP: kick charge lands on equal caps

* preamplifier
* it runs continuously, so the inputs never see the latch's clocked channel charge (about 20 fC
* for a 4u x 1u pair), which through VD's 20 kOhm and VTH's 60 kOhm turned into several mV of
* error during the decision. Gain 6.1 at tt with both inputs at VTH(16), output time constant
* about 17 ns; offset sigma about 1.6 mV from the pair (A_VT 2.2 mV um), 0.3 to 0.7 mV more
* from the latch pair behind the gain
XPT  TP PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1           ; tail 2 uA: twice the PB diode, so the current holds over corners and supply
XP1  PN INP TP AVDD sg13_lv_pmos w=4u l=1u ng=2             ; input: WL = 4 um2 sets offset sigma 1.6 mV; weak inversion, gm about 30 uS at 1 uA
XP2  PP INN TP AVDD sg13_lv_pmos w=4u l=1u ng=2             ; matched to XP1 (separate instance, own mismatch draw)
XRL1 PN AVSS AVSS rhigh w=0.5u l=13u b=7                    ; load about 345 kOhm (folded): 1 uA x 345 kOhm = 0.35 V out; twice the tail current keeps the gain that 690 kOhm gave at 1 uA
XRL2 PP AVSS AVSS rhigh w=0.5u l=13u b=7                    ; matched to XRL1
XCPN PN AVSS cap_cmim w=5u l=5u                             ; 37 fF: absorbs the latch kick (about 5 fC) to some 120 mV, common-mode; 73 fF with 690 kOhm lagged a steep crest of VD by 6 mV
XCPP PP AVSS cap_cmim w=5u l=5u                             ; equal to XCPN so the kick stays common-mode

* clock buffer, CLKB low to evaluate
XB1P CK1 CLK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; small: about 1 fF on the CLK pin
XB1N CK1 CLK AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; ratio 1.7 for a mid-rail threshold
XB2P CK2 CK1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; second stage: fixes polarity
XB2N CK2 CK1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as XB1N
XB3P CLKB CK2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1     ; drives about 12 fF (tail gate, 4 resets) in < 0.3 ns
XB3N CLKB CK2 AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fast turn-on of the tail on the rising edge

* strongarm latch, reset while CLK is low
XMT  TAIL CLKB AVDD AVDD sg13_lv_pmos w=1u l=0.5u ng=1      ; tail: long L limits the current (input pair in moderate inversion, low charge)
XM1  X1 PP TAIL AVDD sg13_lv_pmos w=2u l=0.5u ng=1          ; latch input: offset 3.1 mV sigma, /7 behind the preamp; small channel charge
XM2  X2 PN TAIL AVDD sg13_lv_pmos w=2u l=0.5u ng=1          ; matched to XM1 (separate instance)
XM3  O1 O2 X1 AVDD sg13_lv_pmos w=1u l=0.3u ng=1            ; latch PMOS: 0.3u for matching, small cap for speed and charge
XM4  O2 O1 X2 AVDD sg13_lv_pmos w=1u l=0.3u ng=1            ; matched to XM3
XM5  O1 O2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1        ; latch NMOS: regenerates once O reaches VTn; 0.3u for matching
XM6  O2 O1 AVSS AVSS sg13_lv_nmos w=0.5u l=0.3u ng=1        ; matched to XM5
XR1  X1 CLKB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; reset X1: small, 50 ns are plenty
XR2  X2 CLKB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; reset X2, same as XR1 (symmetry)
XR3  O1 CLKB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; reset O1
XR4  O2 CLKB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; reset O2, same as XR3 (symmetry)

* high-threshold inverters: a metastable O near AVDD/2 reads as 0, so the SR latch holds
XI1P R_N O1 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; strong pull-up ...
XI1N R_N O1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; ... weak long pull-down: threshold about 0.7 V
XI2P S_N O2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; as XI1P
XI2N S_N O2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; as XI1N

* nand sr latch
* Q and QB carry 25 fF each. With only gates and wires on them (about 3 fF) the idle latch
* flipped at some rising clock edges in the macro benches at fast (10 ns steps, default
* tolerances): one solver step across the clock buffer's edge landed on the latch's other
* state, and the charge it moved stayed under ngspice's charge tolerance. The feedback input
* sits at the top of each NMOS stack so that LA and LB rest at AVSS while the latch holds.
XL1P1 Q S_N AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; NAND A = NAND(S_N, QB) -> Q; small, only logic loads
XL1P2 Q QB AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1       ; NAND A pull-up, feedback input
XL1N1 Q QB LA AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; NAND A series pull-down, feedback input on top (2x for the stack)
XL1N2 LA S_N AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; NAND A series pull-down, set input at AVSS
XL2P1 QB R_N AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1     ; NAND B = NAND(R_N, Q) -> QB; same as NAND A
XL2P2 QB Q AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1       ; NAND B pull-up, feedback input
XL2N1 QB Q LB AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; NAND B series pull-down, feedback input on top
XL2N2 LB R_N AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; NAND B series pull-down, reset input at AVSS
XCQ   Q AVSS cap_cmim w=4u l=4u                             ; 25 fF: a jump of the held state moves about 30 fC
XCQB  QB AVSS cap_cmim w=4u l=4u                            ; equal to XCQ

* output inverter
XOP FLAG QB AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; 15 fF in about 0.3 ns
XON FLAG QB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; half of XOP (mobility ratio)

.ends cmp

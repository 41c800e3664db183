* cmp: clocked comparator, PMOS-input preamplifier + PMOS-input StrongARM + SR latch
*
* FLAG = 1 when INP (VD) > INN (VTH). The latch resets while CLK is low and decides on the
* rising edge; the SR latch holds the decision until the next one.
*
* Why a preamplifier: a clocked input pair dumps its channel charge (about 20 fC for
*   4u x 1u) onto the inputs at every edge. The 0.22 pF caps make that kick equal on
*   both inputs, but VD recovers through about 20 kOhm and VTH through about 60 kOhm,
*   so within the 1 to 2 ns of the decision the common-mode kick becomes a differential
*   error of several mV (seen in simulation without the preamplifier). The preamplifier
*   runs continuously, so its input charge does not change with the clock; its drains
*   sit on equal caps and equal resistors, so the latch kick there stays common-mode.
*
* Signal path:
*   INP/INN -> XP1/XP2 (PMOS pair, tail XPT 2 uA copied from PB, rhigh loads 345 kOhm) -> PN/PP.
*     Gain 6.1 at tt with both inputs at VTH(16) (the noise bench's preamplifier run); with
*     the earlier 1 uA and 690 kOhm it was 7.4 to 7.6 (tt), 9.8 to 10.5 (slow), 4.5 to 4.6 (fast).
*     INP up -> PN down. Output time constant about 17 ns (345 kOhm x 49 fF):
*     a step at the inputs reaches the latch one or two clocks later.
*   CLK -> three inverters -> CLKB (low = evaluate).
*   StrongARM: tail XMT (gate CLKB) -> XM1 (gate PP) / XM2 (gate PN) -> X1/X2 ->
*     cross-coupled inverters XM3/XM5 (O1) and XM4/XM6 (O2), powered from X1/X2.
*     Reset NMOS hold X1 X2 O1 O2 at AVSS while CLK is low. INP > INN: PP > PN, XM1
*     conducts less, X2 leads, O2 goes to AVDD, O1 stays at AVSS.
*   O1/O2 -> high-threshold inverters -> R_N/S_N (active low) -> NAND SR latch ->
*     output inverter -> FLAG. While O1 and O2 both sit below the inverters' threshold
*     (reset, and the common rise before regeneration) the latch holds.
*
* Offset (Pelgrom): A_VT(pmos) = 2.2 mV.um per device, the kit's mismatch library
*   (sg13g2_lv_pmos_delvto_mm in sg13g2_moslv_mismatch.lib, applied as
*   delvto_mm/sqrt(W*L)). Preamp pair 4u x 1u: sigma = 2.2*sqrt(2)/2 = 1.6 mV.
*   Latch pair 2u x 0.5u: 2.2*sqrt(2)/1 = 3.1 mV, divided by the gain (4.5 to 10): 0.3 to 0.7 mV.
*   Total about 1.7 mV (rhigh load mismatch and the latch cross pairs not included).
* Both inputs carry the same cap_cmim 12u x 12u (about 0.22 pF) to AVSS (design review R5).
* Wire loads (cparasitic) are estimates for a compact layout.

.subckt cmp AVDD AVSS INP INN CLK PB FLAG

* --- input filter caps: equal on both inputs so that kickback stays common-mode (R5)
XCIP INP AVSS cap_cmim w=12u l=12u               ; 0.22 pF, the size fixed by R5
XCIN INN AVSS cap_cmim w=12u l=12u               ; same as XCIP: kick charge lands on equal caps

* --- preamplifier: continuous, isolates the inputs from the latch kick
XPT  TP PB AVDD AVDD sg13_lv_pmos w=4u l=4u ng=1           ; tail 2 uA: twice the PB diode, so the current holds over corners and supply
XP1  PN INP TP AVDD sg13_lv_pmos w=4u l=1u ng=2             ; input: WL = 4 um2 sets offset sigma 1.6 mV; weak inversion, gm about 30 uS at 1 uA
XP2  PP INN TP AVDD sg13_lv_pmos w=4u l=1u ng=2             ; matched to XP1 (separate instance, own mismatch draw)
XRL1 PN AVSS AVSS rhigh w=0.5u l=13u b=7                    ; load about 345 kOhm (folded): 1 uA x 345 kOhm = 0.35 V out; twice the tail current keeps the gain that 690 kOhm gave at 1 uA
XRL2 PP AVSS AVSS rhigh w=0.5u l=13u b=7                    ; matched to XRL1
XCPN PN AVSS cap_cmim w=5u l=5u                             ; 37 fF: absorbs the latch kick (about 5 fC) to some 120 mV, common-mode; 73 fF with 690 kOhm lagged a steep crest of VD by 6 mV
XCPP PP AVSS cap_cmim w=5u l=5u                             ; equal to XCPN so the kick stays common-mode

* --- clock buffer: CLK -> CK1 -> CK2 -> CLKB (inverted, drives tail and resets)
XB1P CK1 CLK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; small: about 1 fF on the CLK pin
XB1N CK1 CLK AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; ratio 1.7 for a mid-rail threshold
XB2P CK2 CK1 AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; second stage: fixes polarity
XB2N CK2 CK1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as XB1N
XB3P CLKB CK2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1     ; drives about 12 fF (tail gate, 4 resets) in < 0.3 ns
XB3N CLKB CK2 AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; fast turn-on of the tail on the rising edge

* --- StrongARM core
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

* --- high-threshold inverters: equal loads on O1/O2; read a metastable O (about AVDD/2) as 0
XI1P R_N O1 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; strong pull-up ...
XI1N R_N O1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; ... weak long pull-down: threshold about 0.7 V
XI2P S_N O2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; as XI1P
XI2N S_N O2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1      ; as XI1N

* --- NAND SR latch: S_N low sets Q (FLAG = 1), R_N low resets; both high holds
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

* --- output inverter: FLAG = not QB = Q; isolates the latch from about 15 fF of load
XOP FLAG QB AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1        ; 15 fF in about 0.3 ns
XON FLAG QB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; half of XOP (mobility ratio)

* --- estimated wire loads on inner nets
XW15 TP   AVSS cparasitic c=1f       ; estimated wire load, preamp tail
XW18 PB   AVSS cparasitic c=5f       ; estimated wire load, PB from the core, routed away from CLK
XW16 PN   AVSS cparasitic c=2f       ; estimated wire load, preamp drain to resistor, cap and XM2
XW17 PP   AVSS cparasitic c=2f       ; estimated wire load, equal to PN
XW1  CK1  AVSS cparasitic c=1f       ; estimated wire load, short local wire
XW2  CK2  AVSS cparasitic c=1f       ; estimated wire load
XW3  CLKB AVSS cparasitic c=3f       ; estimated wire load, runs to tail and four resets
XW4  TAIL AVSS cparasitic c=1.5f     ; estimated wire load, tail to common source of the pair
XW5  X1   AVSS cparasitic c=1f       ; estimated wire load, equal on X1/X2
XW6  X2   AVSS cparasitic c=1f       ; estimated wire load
XW7  O1   AVSS cparasitic c=1.5f     ; estimated wire load, cross-coupling wire, equal on O1/O2
XW8  O2   AVSS cparasitic c=1.5f     ; estimated wire load
XW9  R_N  AVSS cparasitic c=1f       ; estimated wire load
XW10 S_N  AVSS cparasitic c=1f       ; estimated wire load
XW11 Q    AVSS cparasitic c=1f       ; estimated wire load
XW12 QB   AVSS cparasitic c=1f       ; estimated wire load
XW13 LA   AVSS cparasitic c=0.3f     ; estimated wire load, stack node
XW14 LB   AVSS cparasitic c=0.3f     ; estimated wire load, stack node

.ends cmp

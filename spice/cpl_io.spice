* cpl_io: AC coupling of the I/O rail into a rectifier input, divided by k = 4/11, biased from VB
.subckt cpl_io SIG IN VB AVSS

* Ratings from the SG13G2 Process Specification Rev. 1.2 (IHP): section 1 (thin gate oxide for
* the 1.2 V logic), sections 2.1 and 2.2 (VGS at most 1.65 V, BVDSS at least 2.0 and 2.2 V,
* junction breakdown 12 V) and section 2.12 (BVMIM at least 15 V).
* Held here for a single rise or a single fall of the I/O rail, each in 1 us: the DTMOS gate,
* drain and n-well (OUT) within 1.32 V of its source on IN, the logic supply's upper end; the
* clamp's and the well's junctions reversed by less than 12 V; Cc's plates within 15 V (3.15 V
* DC at most, so no series pairs).

* eleven equal units, a tall strip each, so that k = Cc/(Cc + Cs) holds over process and
* mismatch. The footprint (77.3 x 77.2 um with Rb, clamp, dummies and ring) leaves 4.91 x 70 um
* a unit, the widest whose PCell keeps its top plate inside the MIM: Cc + Cs = 5.74 pF, above
* 8 x Ch_eff (5.6 pF), and Rb*C 3.8 us at tt.
* Cc: four units, bottom plate on SIG, the driven side
XCC1 IN SIG cap_cmim w=4.91u l=70u
XCC2 IN SIG cap_cmim w=4.91u l=70u
XCC3 IN SIG cap_cmim w=4.91u l=70u
XCC4 IN SIG cap_cmim w=4.91u l=70u

* Cs: seven units, bottom plate on AVSS
XCS1 IN AVSS cap_cmim w=4.91u l=70u
XCS2 IN AVSS cap_cmim w=4.91u l=70u
XCS3 IN AVSS cap_cmim w=4.91u l=70u
XCS4 IN AVSS cap_cmim w=4.91u l=70u
XCS5 IN AVSS cap_cmim w=4.91u l=70u
XCS6 IN AVSS cap_cmim w=4.91u l=70u
XCS7 IN AVSS cap_cmim w=4.91u l=70u

* Cx restores k at 1 MHz. The rectifier's 23 fF on IN, 15 fF of drawn wiring to AVSS and the
* loss through Rb and the diode's conductance left k 1.0% low at tt and 1.3% low at fast,
* 85 C on the extracted cell; 32 fF more on Cc's side lifts it by 1%.
XCX IN SIG cap_cmim w=3.6u l=5.9u

XRB IN VB AVSS rhigh w=0.5u l=20u b=9    ; 668 kOhm as in cpl, 400 squares folded in 10 legs

* clamp: a falling I/O rail pulls IN k*3.6 V = 1.31 V below VB. A thick-oxide NMOS with its
* gate and far side on AVSS holds IN at -0.46 V at fast, 85 C and -0.55 V at tt for a 1 us
* fall (benches/cpl_io_step.sp), and leaks 15 pA at fast, 85 C. The kit's dantenna clamped as
* well, but its diode model stores 0.7 us of charge in forward conduction and stalled the
* power-down runs.
* Hazard: a fall soon after a rise finds the hold node still charged by the rise. With 1 us
* edges 5 us apart (hold=5u) OUT - IN reaches 1.52 V at fast, past the 1.32 V held here.
* Faster edges take the diode past the 1.65 V VGS limit
XMCL AVSS AVSS IN AVSS sg13_hv_nmos w=2u l=0.45u ng=1    ; off at 0.45 V with the gate at AVSS
.ends cpl_io

* cpl: AC coupling into a rectifier input, biased from VB
.subckt cpl SIG IN VB AVSS

* as in cpl_io, the core rail falling soon after a fast rise can take the DTMOS past 1.65 V VGS

* Cc about 11x Ch_eff, so the diode's charge pulses barely move IN. The extracted cell alone loses
* 0.060 dB at 1 MHz at tt and 0.078 dB at fast, 85 C; in the extracted macro, where the core's
* and the macro's wiring add some 17 fF on IN_M, 0.094 dB at fast (limit 0.1). 64u x 64u lost
* 0.115 dB there: the plate grew along the couplers' column, which has the core's height to
* fill, so the macro kept its width.
* The bottom plate (Metal5) carries the plate's substrate capacitance and noise, so it sits on
* SIG, the driven side
XCC IN SIG cap_cmim w=64u l=76u

* Rb with Cc: 4.9 us at tt, so the high-pass corner stays below 100 kHz at fast, 85 C (rhigh
* bcs and its temperature coefficient, cmim -10%); the same IL*Rb drop (7.2 mV) on main and
* replica cancels
XRB IN VB AVSS rhigh w=0.5u l=20u b=9    ; 668 kOhm, 400 squares folded in 10 legs
.ends cpl

* cpl: AC coupling into a rectifier input, biased from VB
.subckt cpl SIG IN VB AVSS

* Cc about 10x Ch_eff, so the diode's charge pulses barely move IN: on the extracted cell 1 MHz
* loses 0.071 dB at tt and 0.095 dB at fast, 85 C, mostly Cc against the load at IN, some 10 fF
* of it the top plate's own edge; 5.05 pF (58u) lost 0.108 dB in the schematic.
* The bottom plate (Metal5) carries the plate's substrate capacitance and noise, so it sits on
* SIG, the driven side
XCC IN SIG cap_cmim w=64u l=64u

* Rb with Cc: 4.1 us at tt, so the high-pass corner stays below 100 kHz at fast, 85 C (rhigh
* bcs and its temperature coefficient, cmim -10%); the same IL*Rb drop (7.2 mV) on main and
* replica cancels
XRB IN VB AVSS rhigh w=0.5u l=20u b=9    ; 668 kOhm, 400 squares folded in 10 legs
.ends cpl

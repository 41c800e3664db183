* cpl: AC coupling into a rectifier input, biased from VB.
* Flat at 1 MHz at every corner (design review R2): Rb*Cc >= 2.7 us at typical, so the
* high-pass corner stays below 100 kHz at fast, 85 C (rhigh bcs x0.75 and -2300 ppm/K,
* cap_cmim -10%). Used twice with the same geometry: main (SIG = SENSE) and replica
* (SIG = AVSS), so the DC drop IL*Rb on IN is the same on both sides and cancels.
*
* Typical: Cc 5.05 pF, Rb 668 kOhm, tau 3.4 us (corner 47 kHz); fast, 85 C: tau about
* 2.0 us (corner 86 kHz). IL*Rb = 10.75 nA * 668 kOhm = 7.2 mV below VB on IN.
.subckt cpl SIG IN VB AVSS
* Cc: >= 8x the hold node's Ch_eff (0.6 pF) so the diode's charge pulses do not move IN
XCC SIG IN cap_cmim w=58u l=58u
* Rb: 400 squares of rhigh, folded in 10 legs of 20 um (b=9), sets tau with Cc
XRB IN VB AVSS rhigh w=0.5u l=20u b=9
* estimated wire load: IN runs about 60 um from the cap to the core
XW1 IN AVSS cparasitic c=6f
.ends cpl

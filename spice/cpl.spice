* cpl: AC coupling into a rectifier input, biased from VB.
* Flat at 1 MHz at every corner (design review R2): Rb*Cc >= 2.7 us at typical, so the
* high-pass corner stays below 100 kHz at fast, 85 C (rhigh bcs x0.75 and -2300 ppm/K,
* cap_cmim -10%). Used twice with the same geometry: main (SIG = SENSE) and replica
* (SIG = AVSS), so the DC drop IL*Rb on IN is the same on both sides and cancels.
*
* Typical: Cc 6.14 pF, Rb 668 kOhm, tau 4.1 us; loaded by its rectifier (benches/cpl_ac.sp)
* the -3 dB corner is 42 kHz at tt, 70 kHz at fast, 85 C, and 1 MHz loses 0.062 dB at tt and
* 0.084 dB at fast (budget 0.1 dB): the loss is mostly Cc against about 40 fF at IN (rhigh
* body, diode source, wiring). IL*Rb = 10.75 nA * 668 kOhm = 7.2 mV below VB on IN.
.subckt cpl SIG IN VB AVSS
* Cc: about 10x the hold node's Ch_eff (0.62 pF) so the diode's charge pulses barely move IN;
* 5.05 pF (58u) lost 0.108 dB at 1 MHz at fast, 85 C. The bottom plate (MINUS, Metal5) carries
* the plate's substrate capacitance and substrate noise, so it sits on SIG, the driven side
XCC IN SIG cap_cmim w=64u l=64u
* estimated bottom-plate load: Metal5 plate of 64 x 64 um over field oxide
XW2 SIG AVSS cparasitic c=35f
* Rb: 400 squares of rhigh, folded in 10 legs of 20 um (b=9), sets tau with Cc
XRB IN VB AVSS rhigh w=0.5u l=20u b=9
* estimated wire load: IN runs about 60 um from the cap to the core
XW1 IN AVSS cparasitic c=6f
.ends cpl

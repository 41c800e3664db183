# howrip design review: R1 to R9 and the runs that show them

Findings R1..R9 of the design review of the plan, each with the run it names. All figures
are from the schematic (first-cut transistors, estimated wire loads; nothing is drawn), from
`signoff run signoff/howrip.toml` in a clean clone through `.ci/run` at commit b3f733e
("CI run" below) unless another run is named. tt: 1.2 V, 27 C; slow: ss, wcs, 1.08 V, 0 C;
fast: ff, bcs, 1.32 V, 85 C.

| finding | run | figure (tt / slow / fast) | result |
|---|---|---|---|
| R1 response | benches/resp.py at every corner, four tone phases (0, 90, 180 downward, 270) and two clock phases, worst printed; hold-difference, VD and FLAG crossings printed apart | FLAG 1.60 / 1.55 / 1.60 us; VD 1.25 / 1.25 / 1.27 us; hold 0.99 / 0.99 / 0.99 us; downward start 1.30 / 1.40 / 1.25 us (`signoff sim ... resp` on the final bench, FLAG read at falling edges) | met (limit 2 us); Ch_eff 0.62 pF, IL 10.75 nA, gain-stage loop 0.52 to 0.55 MHz |
| R2 coupling corner | benches/cpl_ac.sp at every corner (cpl loaded by rect); hf at fast | 1 MHz: -0.062 / -0.053 / -0.084 dB, corner 42 / 29 / 70 kHz; hf_50mhz 0.67 / 0.57 / 0.82 dB | met (budget -0.1 dB; limit 1.5 dB) |
| R3 DTMOS Is spread | benches/dtmos_dc.sp at every corner; benches/rectifier.py at fast (1 MHz, 50 mV) | Is 8.3 pA / 0.30 pA / 0.60 nA; Is/IL 0.00078 / 0.00003 / 0.050; VO_R 0.255 / 0.192 / 0.349 V; fast: hold ripple 9.0 mV p-p, mean dV 16.0 mV | met (Is/IL <= 0.2, VO_R >= 0.17 V); the slow end is the slow corner itself (0 C, 1.08 V), the fast end the fast corner |
| R4 pair B headroom | benches/ota_dc.sp at every corner (ota with fb, bias block, replica hold level) | pair B source-drain above 4*phit + 50 mV: 145 / 221 / 27 mV; dVD/d(VO_M - VO_R) against 1 + R2/R1: -0.27 / -0.43 / +0.54 % | met (>= 0 mV, within 1%) after the bias mirror's cascode (design notes) |
| R5 comparator kickback | benches/cmp_ramp.sp at tt, 1.08 and 1.32 V, 0 and 85 C (ota with fb, ladder at code 16, slow ramp) | VD - VTH at the FLAG edge: worst 0.097 mV over the four | met (project row within 1 mV); needed a preamplifier (design notes) |
| R6 trim search | Icarus bench around a behavioural FLAG: not run yet (the trim logic is not built). Transistor search at tt against a static-code sweep: benches/codes.py | code 16; 50 mV - trip(16) = 1.54 mV; trip(17) - 50 mV = -0.09 mV | the search kept 16 where the sweep puts 17's trip 0.09 mV below the tone: missed by 0.06 of a step, listed in signoff/pending |
| R7 supply ripple | benches/ripple.py at code 2 at every corner, square at two phases against CLK | peak move of VO_M - VO_R 2.8 / 3.1 / 4.1 uV, base (mean VO_M - VO_R at a 50 mV tone) 18.6 / 19.9 / 16.0 mV: 0.015 / 0.016 / 0.026 %; flags 0 / 0 / 0 | met; flags needed the gain stage's indirect compensation (design notes) |
| R8 trim range | trim_range at fast with 8 samples (benches/trim.py) | codes at fast: 11, 14, 15, 17, 17, 19, 21, 21 | met (2 to 29); 3.5 sigma to code 29, short of the plan's 4 |
| R9 CI time | one trip bench at slow, one hf bench at fast, and the whole CI run | see below | CI 32 min on 8 cores, over the 30 min aim |

## R8 at fast

Codes picked at fast, 8 mismatch samples: 11, 14, 15, 17, 17, 19, 21, 21: mean 16.9, sample
sigma 3.5 codes, so 4.3 sigma above code 2 and 3.5 sigma below code 29 (the plan asks 4 on both
sides). At tt: 10, 13, 13, 16, 16, 18, 20, 21; at slow: 10, 14, 14, 16, 17, 18, 20, 21. The
spread (sigma about 3.5 codes, some 5 mV of trip) is larger than the plan's 6% budget for
the trip's mismatch sigma; it is left to the next cut with the corners and mismatch.

## R9: runs and minutes

- Trip bench at slow (each of its four supply and temperature points): 5 ngspice runs (one trim
  search at 27 C and 1.2 V, then 4 tone runs of 33 us), 3.3 minutes each; the four points
  run side by side (a whole sign-off run at commit ae9ffd8, before the CI run above).
- hf bench at fast: 10 ngspice runs (4 at 1 MHz, 3 at 50 MHz, 3 at 100 MHz, each 33 us of
  tone), 21 minutes in the CI run.
- The whole CI run (`.ci/run`, pytest and `signoff run` whole): 1929 s (32 minutes) on 8 cores.
  The aim of 30 minutes is not met; the long poles are the hf bench (its 100 MHz tone runs
  take about 4 minutes each) and the 40 trim searches (2.5 minutes each).

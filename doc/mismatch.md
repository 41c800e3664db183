# Trim codes and untrimmed trips under mismatch

30 fixed-seed mismatch samples at each process corner, simulated with the core's
extracted layout (the other blocks as schematics). The code is the one that the trim
search picks for a 50 mV-peak 1 MHz tone at 27 C and 1.2 V; the untrimmed trip is the
1 MHz trip amplitude at code 16 at the corner's own supply and temperature. Made by
`make mismatch` at commit 7c0c7c8 (`signoff sim records/mismatch.toml trim --samples 30`
and `sweep --samples 30`); this file is written by
scripts/mismatch.py from that run.

| corner | samples | mean code | sigma (codes) | sigma to code 2 | sigma to code 29 | lowest | highest |
|---|---|---|---|---|---|---|---|
| tt | 30 | 15.90 | 1.56 | 8.9 | 8.4 | 12 | 18 |
| slow | 30 | 15.33 | 1.63 | 8.2 | 8.4 | 12 | 18 |
| fast | 30 | 16.30 | 1.82 | 7.8 | 7.0 | 12 | 19 |

Untrimmed trip at code 16 (error against 50 mV):

| corner | samples | mean (mV) | sigma (mV) | lowest (mV) | highest (mV) | mean error | sigma | lowest error | highest error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 49.27 | 2.10 | 46.03 | 53.37 | -1.47% | 4.20% | -7.94% | +6.74% |
| slow | 30 | 47.86 | 2.04 | 44.72 | 51.79 | -4.29% | 4.09% | -10.56% | +3.58% |
| fast | 30 | 52.34 | 2.28 | 46.98 | 57.04 | +4.68% | 4.56% | -6.04% | +14.08% |

Codes, sample 1 first (a dash is a sample whose run stopped):

- tt: 15, 17, 16, 17, 14, 13, 16, 17, 12, 17, 18, 16, 16, 16, 16, 18, 16, 15, 16, 18, 15, 18, 18, 16, 16, 17, 14, 15, 13, 16
- slow: 15, 16, 15, 16, 13, 12, 15, 16, 12, 17, 18, 16, 16, 16, 15, 17, 16, 14, 16, 17, 15, 17, 18, 15, 15, 17, 14, 14, 12, 15
- fast: 16, 17, 16, 18, 14, 13, 16, 17, 12, 18, 19, 17, 16, 17, 16, 19, 17, 15, 17, 18, 15, 18, 19, 16, 17, 18, 14, 15, 13, 16

Untrimmed trips in mV, sample 1 first:

- tt: 50.24, 48.36, 50.38, 47.64, 52.21, 52.45, 49.04, 48.34, 53.37, 46.64, 46.25, 48.62, 49.10, 48.22, 50.19, 46.68, 48.13, 51.05, 48.42, 46.75, 52.25, 47.23, 46.03, 49.06, 48.47, 47.95, 52.13, 50.52, 52.95, 49.29
- slow: 48.84, 47.07, 48.97, 46.39, 50.72, 50.93, 47.72, 46.79, 51.79, 45.35, 44.88, 47.16, 47.66, 46.90, 48.85, 45.30, 46.79, 49.56, 46.81, 45.42, 50.78, 45.83, 44.72, 47.59, 47.26, 46.58, 50.62, 48.99, 51.50, 47.90
- fast: 52.85, 51.24, 52.90, 50.38, 54.99, 55.72, 52.17, 51.34, 57.04, 49.48, 49.47, 51.77, 52.07, 53.74, 52.92, 46.98, 53.25, 53.72, 51.89, 50.36, 54.66, 50.51, 48.95, 52.83, 50.90, 50.81, 56.14, 53.28, 55.27, 52.55

The production step (benches/production.py: the trim logic in Icarus through
d_cosim against the transistors, 27 C, 1.2 V) on the two tt samples whose codes lie
furthest from 16 (`HOWRIP_SAMPLE=k signoff sim records/mismatch.toml production
--corner tt` at commit 077c698):

| sample | code from the search | code picked by the trim logic | code after a fast rail ramp | trip before trim (mV) | error before trim | trip after trim (mV) | error after trim |
|---|---|---|---|---|---|---|---|
| 9 | 12 | 12 | 12 | 53.37 | +6.74% | 49.78 | -0.45% |
| 6 | 13 | 13 | 13 | 52.45 | +4.91% | 48.20 | -3.60% |

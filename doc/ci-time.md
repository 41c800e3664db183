# CI time

Each bench's runs in the clean-clone CI run of commit d3b5454, on 8 cores. The whole CI took 33.4 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| hf | 3 | 11.5 | 33.0 | 20.8 | 56.6 |
| codes | 1 | 25.4 | 29.5 | 4.1 | 4.1 |
| cmp_pulse | 3 | 21.3 | 27.7 | 5.0 | 10.0 |
| resp | 3 | 12.6 | 27.0 | 14.4 | 35.7 |
| cmp_ramp | 4 | 15.6 | 25.4 | 5.6 | 17.8 |
| rectifier | 3 | 14.1 | 15.9 | 1.0 | 2.9 |
| ota_dc | 3 | 15.5 | 15.6 | 0.0 | 0.1 |
| cpl_ac | 3 | 15.5 | 15.5 | 0.0 | 0.0 |
| current | 1 | 13.1 | 14.4 | 1.4 | 1.4 |
| dtmos | 3 | 14.1 | 14.1 | 0.0 | 0.0 |
| stab | 3 | 13.9 | 14.1 | 0.1 | 0.2 |
| ripple | 3 | 10.4 | 13.9 | 2.6 | 6.3 |
| trim | 24 | 4.8 | 13.1 | 2.8 | 46.9 |
| trip | 12 | 0.0 | 7.3 | 4.8 | 41.0 |
| sweep | 3 | 0.0 | 2.2 | 2.2 | 6.3 |

The whole run used 237 CPU minutes (ngspice runs are single-threaded), so 8 cores need at
least 29.6 minutes even when fully packed. signoff starts the benches in the order of the
locked rows, so hf, the longest chain (a 1 MHz trip, then the 50 and 100 MHz trips whose
100 MHz runs take 5 to 6 minutes each), starts only after the trip and trim benches have
filled the cores. A later run of the same benches with twice as many jobs as cores
(`signoff run -j 16`, the clean-clone CI run of commit 9f13db7) started hf later still, after
16 minutes, and took 39.3 minutes in all, since every run then shared the cores with more
others, so the default is kept. The aim of 30 minutes is not met:
it needs less CPU time, not other scheduling.

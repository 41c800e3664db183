# CI time

Each bench's runs in the clean-clone CI run of commit c5732cc, on 8 cores. The whole CI took 29.5 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| production | 3 | 20.9 | 29.1 | 7.8 | 22.3 |
| codes | 1 | 20.4 | 25.7 | 5.3 | 5.3 |
| cmp_pulse | 3 | 19.3 | 21.8 | 2.0 | 4.9 |
| resp | 3 | 10.9 | 21.8 | 10.8 | 28.3 |
| noise | 3 | 20.5 | 21.4 | 0.7 | 1.3 |
| cmp_ramp | 4 | 18.1 | 20.7 | 1.7 | 6.5 |
| model | 3 | 12.2 | 20.4 | 4.1 | 11.7 |
| rectifier | 3 | 16.8 | 19.3 | 1.4 | 3.6 |
| flow | 1 | 16.7 | 18.7 | 2.0 | 2.0 |
| ota_dc | 3 | 18.1 | 18.1 | 0.0 | 0.1 |
| cpl_ac | 3 | 18.0 | 18.1 | 0.0 | 0.0 |
| hf | 3 | 10.4 | 18.0 | 7.6 | 20.9 |
| dtmos | 3 | 16.8 | 16.8 | 0.0 | 0.0 |
| stab | 3 | 16.6 | 16.7 | 0.0 | 0.1 |
| logic | 1 | 16.7 | 16.7 | 0.0 | 0.0 |
| current | 1 | 11.9 | 13.1 | 1.2 | 1.2 |
| ripple | 3 | 9.9 | 12.2 | 2.4 | 5.3 |
| trim | 24 | 4.6 | 11.1 | 3.4 | 35.9 |
| trip | 12 | 0.0 | 7.8 | 5.7 | 43.5 |
| sweep | 3 | 0.0 | 2.0 | 2.0 | 5.1 |

The whole run used 198 CPU minutes (ngspice runs are single-threaded), with nothing else on
the machine. Pytest and the drawn core's sign-off (DRC, LVS, extraction and its one row)
took about 20 seconds; the spec check of signoff/howrip.toml took the other 29.1 minutes.
Every bench keeps at most three runs of its own going (hf six, production three), and every
ngspice run holds one of the machine's eight slots, so no more runs go at once than there
are cores. signoff starts the benches in the order of the rows, the locked ones first, so
the production step (whose rows are the project's own) starts after about 21 minutes and
ends last; its case from the operating point runs the trim logic with a 256-clock wait, and
its power-up case keeps the full 2048 clocks.

Earlier runs: 33.4 minutes at d3b5454, 28.5 minutes (197 CPU minutes, with two runs outside
CI sharing the machine for part of it) at 1453bdd, and 44.7 minutes at d069a9f, on a shared
machine and before the slot pool and the hf bench's start from the model's offset.

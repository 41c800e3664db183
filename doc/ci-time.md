# CI time

Each bench's runs in the clean-clone CI run of commit 407d54e, on 8 cores. The whole CI took 31.2 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| production | 3 | 20.5 | 30.5 | 10.0 | 28.2 |
| codes | 1 | 20.2 | 24.0 | 3.8 | 3.8 |
| cmp_pulse | 3 | 20.1 | 21.6 | 1.4 | 3.6 |
| resp | 3 | 10.1 | 20.6 | 9.8 | 27.3 |
| noise | 3 | 20.4 | 20.5 | 0.1 | 0.3 |
| model | 3 | 11.9 | 20.5 | 6.3 | 16.4 |
| hf | 3 | 9.8 | 20.4 | 10.5 | 24.3 |
| cmp_ramp | 4 | 19.2 | 20.4 | 1.0 | 3.7 |
| flow | 1 | 18.1 | 20.1 | 1.9 | 1.9 |
| rectifier | 3 | 18.2 | 19.4 | 1.1 | 2.6 |
| ota_dc | 3 | 19.1 | 19.2 | 0.0 | 0.1 |
| cpl_ac | 3 | 19.1 | 19.1 | 0.0 | 0.0 |
| dtmos | 3 | 18.2 | 18.2 | 0.0 | 0.0 |
| logic | 1 | 18.1 | 18.1 | 0.0 | 0.0 |
| stab | 3 | 18.0 | 18.1 | 0.1 | 0.1 |
| current | 1 | 10.9 | 13.1 | 2.2 | 2.2 |
| ripple | 3 | 8.9 | 11.9 | 2.2 | 5.4 |
| trim | 24 | 3.9 | 10.2 | 2.5 | 33.6 |
| trip | 12 | 0.0 | 7.3 | 4.3 | 40.3 |
| sweep | 3 | 0.0 | 1.7 | 1.7 | 4.4 |

The whole run took 31.2 minutes, over the 30-minute aim, and its benches 197 CPU minutes.
The benches of signoff/howrip.toml now simulate the extracted couplers and comparator beside
the extracted core; their figures and run times barely moved. The drawn blocks' own
configurations (core, cpl, ladder and cmp, with their DRC, LVS, extraction, rows and faults)
run beside it at a lower priority. They took the cores that its production step leaves
idle in the last ten minutes, and the comparator's two faults-and-rows passes (about 5
minutes of runs) ran there too, so the production step's longest run grew from 7.8 to 10.0
minutes and the whole run ended 1.7 minutes later than the clean-clone run of c5732cc
(29.5 minutes, 198 CPU minutes, no block configuration but the core's). The blocks'
configurations are the cost to win back.

Every bench keeps at most three runs of its own going (hf six, production three), and every
ngspice run of a command bench holds one of the machine's eight slots. signoff starts the
benches in the order of the rows, the locked ones first, so the production step (whose rows
are the project's own) starts after about 20 minutes and ends last. Its case from the
operating point runs the trim logic with a 256-clock wait, and its power-up case keeps the
full 2048 clocks.

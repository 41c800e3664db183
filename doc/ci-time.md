# CI time

Each bench's runs in the clean-clone CI run of commit f3d8e34, on 8 cores. The whole CI took 27.4 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) | ngspice (min) |
|---|---|---|---|---|---|---|
| cmp_pulse | 3 | 23.8 | 24.8 | 1.0 | 2.5 | 2.5 |
| cmp_ramp | 4 | 23.6 | 24.6 | 0.9 | 3.4 | 3.4 |
| noise | 3 | 24.4 | 24.5 | 0.1 | 0.2 | 0.3 |
| ripple_io | 3 | 21.1 | 24.4 | 2.8 | 5.6 | 5.5 |
| power_up_io | 3 | 19.4 | 23.8 | 4.4 | 9.4 | 12.4 |
| rectifier | 3 | 22.9 | 23.8 | 0.8 | 2.0 | 1.1 |
| ota_dc | 3 | 23.5 | 23.6 | 0.0 | 0.1 | 0.1 |
| sweep_io | 3 | 21.9 | 23.5 | 1.5 | 3.7 | 3.4 |
| macro_ac | 3 | 23.4 | 23.5 | 0.1 | 0.2 | 0.2 |
| stab_io | 1 | 22.7 | 23.2 | 0.5 | 0.5 | 0.1 |
| dtmos | 3 | 22.8 | 22.9 | 0.0 | 0.0 | 0.0 |
| trip_io | 3 | 15.4 | 22.8 | 5.2 | 10.3 | 7.6 |
| sweep_delivered | 3 | 18.1 | 22.0 | 3.7 | 9.6 | 8.6 |
| crosstalk | 2 | 13.0 | 21.1 | 7.2 | 14.1 | 13.6 |
| codes | 1 | 12.7 | 19.4 | 6.7 | 6.7 | 3.5 |
| resp_io | 1 | 15.3 | 19.2 | 3.9 | 3.9 | 4.9 |
| production | 3 | 12.5 | 18.3 | 5.6 | 16.4 | 25.3 |
| resp | 3 | 7.1 | 15.4 | 8.1 | 18.5 | 15.7 |
| model | 3 | 8.0 | 15.3 | 7.3 | 13.8 | 3.9 |
| flow | 1 | 12.3 | 13.9 | 1.5 | 1.5 | 0.0 |
| hf | 3 | 7.0 | 12.7 | 5.7 | 13.1 | 23.3 |
| logic | 1 | 12.3 | 12.3 | 0.0 | 0.0 | 0.0 |
| stab | 3 | 11.0 | 12.3 | 1.0 | 1.3 | 0.2 |
| current | 1 | 7.9 | 8.6 | 0.7 | 0.7 | 0.4 |
| ripple | 3 | 6.5 | 8.0 | 1.4 | 3.9 | 5.3 |
| trim | 24 | 2.7 | 7.2 | 1.3 | 23.8 | 22.8 |
| trip | 12 | 0.0 | 5.2 | 3.5 | 27.9 | 26.9 |
| sweep | 3 | 0.0 | 1.3 | 1.3 | 3.3 | 5.1 |

The whole run took 27.4 minutes, within the 30-minute aim, and its ngspice runs 196 minutes
(the last column, each run one thread). The I/O channel's benches (trip_io, power_up_io,
resp_io, crosstalk, sweep_delivered, sweep_io, ripple_io and stab_io) took 56.1 of those
minutes, over the 45 that design review R39 allows them; the pending list carries it. The
three benches on the two-channel cell howrip (crosstalk, power_up_io and sweep_delivered) make
34.6 of them, since a run of howrip costs about twice a run of one leaf. Every other bench of
signoff/howrip.toml simulates the extracted core channel's leaf, the I/O benches the extracted
I/O leaf, or a drawn block alone where the README's netlist column says so. The drawn blocks'
configurations and the delivered cell's (signoff/macro.toml) run beside it at a lower
priority. After the benches signoff ran the four planted faults, side by side, in 126 s; the
faulted I/O coupler's trip search at its three corners is most of that.

The clean-clone run of d2245fe, the same design with the project's rows in another order and
the trip search widening in 1.5 steps only, took 30.8 minutes (faults 176 s). Two changes
brought it to this run's 27.4: the trip search reaches a trip far outside its first two
amplitudes through their chord (benches/sweep.py; the faulted I/O coupler's searches take three
rounds of runs instead of four), and the project's rows
start the benches whose runs form the longest chains first (the production step, the search's
codes, crosstalk, resp_io and trip_io), so that short benches fill the end.

Every bench keeps at most three runs of its own going (hf six, production three), and every
ngspice run of a command bench holds one of the machine's eight slots. signoff starts the
benches in the order of the rows, the locked ones first. The production step's case from the
operating point runs the trim logic with a 256-clock wait, and its power-up case keeps the
full 2048 clocks.

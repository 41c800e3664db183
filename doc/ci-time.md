# CI time

Each bench's runs in the clean-clone CI run of commit 1453bdd, on 8 cores. The whole CI took 28.5 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| production | 3 | 20.0 | 28.1 | 8.2 | 23.5 |
| codes | 1 | 19.6 | 25.0 | 5.5 | 5.5 |
| resp | 3 | 9.3 | 22.6 | 12.6 | 27.9 |
| cmp_pulse | 3 | 18.2 | 22.3 | 2.9 | 7.2 |
| cmp_ramp | 4 | 15.3 | 20.2 | 2.9 | 10.5 |
| noise | 3 | 19.8 | 20.0 | 0.1 | 0.3 |
| hf | 3 | 8.5 | 19.8 | 11.4 | 32.3 |
| flow | 1 | 12.9 | 16.8 | 3.8 | 3.8 |
| ota_dc | 3 | 15.3 | 15.3 | 0.1 | 0.1 |
| cpl_ac | 3 | 15.3 | 15.3 | 0.0 | 0.0 |
| rectifier | 3 | 14.4 | 15.3 | 0.5 | 1.3 |
| model | 3 | 10.5 | 14.8 | 2.4 | 5.8 |
| dtmos | 3 | 14.4 | 14.4 | 0.0 | 0.0 |
| logic | 1 | 12.9 | 12.9 | 0.0 | 0.0 |
| stab | 3 | 12.7 | 12.9 | 0.1 | 0.2 |
| current | 1 | 10.1 | 11.3 | 1.2 | 1.2 |
| ripple | 3 | 7.8 | 10.5 | 2.1 | 4.9 |
| trim | 24 | 3.0 | 10.1 | 3.6 | 33.7 |
| trip | 12 | 0.0 | 6.4 | 3.6 | 33.9 |
| sweep | 3 | 0.0 | 1.0 | 1.0 | 2.5 |

The whole run used 197 CPU minutes (ngspice runs are single-threaded). From about minute 13 to
minute 22 two more ngspice runs outside CI shared the machine, so the figures of that span
are somewhat long. signoff starts the benches in the order of the rows, the locked ones first, so the
production step (whose rows are the project's own and come last) started after 20 minutes
and ended last; its two d_cosim runs a corner take about 5 minutes each when the machine is
free.

The run of commit bdf6eaf, before the model, the noise estimate, the trim logic's benches
and flow and the production step were added, took 23.6 minutes and 170 CPU minutes; the run
of commit d3b5454 took 33.4 minutes and 237 CPU minutes. Between those two, the ladder's
outer stretches became one rppd piece each and its selector NMOS switches alone
(doc/design-notes.md), since the ladder had taken about three quarters of every macro
transient's device evaluation, and the macro transients' largest step went from 10 ns to
25 ns at 1 MHz (a settled margin moved 0.02 mV at VD). After bdf6eaf the hf bench searches
its three trips side by side from the model's prediction and runs 100 MHz at 1 ns steps.

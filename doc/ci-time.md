# CI time

Each bench's runs in the clean-clone CI run of commit bdf6eaf, on 8 cores. The whole CI took 23.6 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| hf | 3 | 9.3 | 23.2 | 13.8 | 35.9 |
| codes | 1 | 17.1 | 22.0 | 4.9 | 4.9 |
| resp | 3 | 10.2 | 20.3 | 9.7 | 23.2 |
| cmp_pulse | 3 | 15.1 | 19.0 | 2.4 | 5.7 |
| cmp_ramp | 4 | 12.5 | 16.6 | 2.1 | 7.6 |
| rectifier | 3 | 11.6 | 12.5 | 0.4 | 1.0 |
| ota_dc | 3 | 12.4 | 12.5 | 0.0 | 0.1 |
| cpl_ac | 3 | 12.3 | 12.4 | 0.0 | 0.0 |
| current | 1 | 11.0 | 12.3 | 1.3 | 1.3 |
| dtmos | 3 | 11.6 | 11.6 | 0.0 | 0.0 |
| stab | 3 | 11.4 | 11.6 | 0.1 | 0.2 |
| trim | 24 | 3.2 | 11.4 | 4.1 | 37.9 |
| ripple | 3 | 8.7 | 11.0 | 1.9 | 4.8 |
| trip | 12 | 0.0 | 7.0 | 3.9 | 36.0 |
| sweep | 3 | 0.0 | 1.1 | 1.1 | 3.1 |

The whole run used 170 CPU minutes (ngspice runs are single-threaded), against 237 in the
clean-clone run of commit d3b5454, which took 33.4 minutes. Two changes made the difference.
The ladder's outer stretches became one rppd piece each and its selector NMOS switches alone
(doc/design-notes.md): the ladder had taken about three quarters of every macro transient's
device evaluation. The macro transients' largest step went from 10 ns to 25 ns at 1 MHz, which
moved a settled margin by 0.02 mV at VD. signoff starts the benches in the order of the locked
rows, so hf, the longest chain (a 1 MHz trip, then the 50 and 100 MHz trips), ends last.

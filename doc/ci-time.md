# CI time

Each bench's runs in the clean-clone CI run of commit b0d5e19, on 8 cores. The whole CI took 24.3 minutes.
A run is one corner, supply and temperature point or mismatch sample; its span is
read from its folder. Written by scripts/minutes.py.

| bench | runs | starts (min) | ends (min) | longest run (min) | sum of runs (min) |
|---|---|---|---|---|---|
| production | 3 | 15.1 | 23.6 | 7.5 | 21.6 |
| cmp_pulse | 3 | 20.7 | 22.0 | 1.1 | 2.9 |
| cmp_ramp | 4 | 19.8 | 21.2 | 1.1 | 4.1 |
| noise | 3 | 20.9 | 21.1 | 0.1 | 0.2 |
| codes | 1 | 16.7 | 20.7 | 4.0 | 4.0 |
| rectifier | 3 | 19.0 | 20.2 | 0.8 | 1.9 |
| ota_dc | 3 | 19.7 | 19.8 | 0.0 | 0.1 |
| macro_ac | 3 | 19.6 | 19.8 | 0.1 | 0.2 |
| resp | 3 | 9.1 | 19.6 | 10.5 | 26.5 |
| model | 3 | 9.9 | 19.5 | 7.3 | 12.8 |
| dtmos | 3 | 19.0 | 19.0 | 0.0 | 0.0 |
| stab | 3 | 13.5 | 19.0 | 5.0 | 5.9 |
| flow | 1 | 15.1 | 16.7 | 1.7 | 1.7 |
| hf | 3 | 8.6 | 16.5 | 8.0 | 18.2 |
| logic | 1 | 15.0 | 15.1 | 0.0 | 0.0 |
| current | 1 | 9.9 | 12.3 | 2.4 | 2.4 |
| ripple | 3 | 8.3 | 9.9 | 1.6 | 4.1 |
| trim | 24 | 3.2 | 9.2 | 2.8 | 31.5 |
| trip | 12 | 0.0 | 6.5 | 4.0 | 34.5 |
| sweep | 3 | 0.0 | 1.4 | 1.4 | 3.4 |

The whole run took 24.3 minutes, within the 30-minute aim, and its benches 176 CPU minutes.
Every bench of signoff/howrip.toml simulates the extracted macro, or a drawn block alone where
its netlist column in the README says so. The drawn blocks' configurations and the delivered
cell's (signoff/macro.toml) run beside it at a lower priority.

The clean-clone runs of 44506ef and 5e62d76 took 30.3 and 30.8 minutes. Two changes brought
the run down to this: the macro transients use ngspice's KLU solver (a sweep run 26.6 s
against 29.7 s, its waveforms within 0.03 uV; against the run of c31fe1d hf_50mhz and
hf_100mhz moved by up to 0.006 dB and model_agreement by 0.001%, every other figure stayed
the same), and the production step, whose power-up case is the longest run and whose rows
come first among the project's own (already so in the run of 5e62d76), takes the machine's
next free slot before the other benches' runs, so it starts at 15 minutes and ends last at
23.6 minutes. With its runs simply started without waiting for a slot (run of c31fe1d) it
began at 17.5 minutes but its runs, sharing the cores, took 11.8 minutes, and CI 30.3
minutes. All these runs had the macro decks' rshunt (1 TOhm from every node to ground),
without which the extracted macro's 75 rppd body nodes made the current bench's run take
125.7 s against 31.9 s (doc/design-notes.md).

Every bench keeps at most three runs of its own going (hf six, production three), and every
ngspice run of a command bench holds one of the machine's eight slots. signoff starts the
benches in the order of the rows, the locked ones first. The production step's case from the
operating point runs the trim logic with a 256-clock wait, and its power-up case keeps the
full 2048 clocks.

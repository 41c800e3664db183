# Trim codes under mismatch

The code that the trim search picks for a 50 mV-peak 1 MHz tone at 27 C and 1.2 V, on the
schematic, for 30 fixed-seed mismatch samples at each process corner. Made by
`make mismatch` at commit d3b5454 (`signoff sim signoff/howrip.toml trim --schematic --samples 30`
at each corner); this file is written by scripts/mismatch.py from that run.

| corner | samples | mean code | sigma (codes) | sigma to code 2 | sigma to code 29 | lowest | highest |
|---|---|---|---|---|---|---|---|
| tt | 29 | 15.69 | 1.87 | 7.3 | 7.1 | 11 | 20 |
| slow | 30 | 15.33 | 1.88 | 7.1 | 7.3 | 11 | 19 |
| fast | 30 | 16.37 | 1.90 | 7.6 | 6.6 | 11 | 20 |

Codes, sample 1 first (a dash is a sample whose search stopped):

- tt: 14, 13, 16, 16, 15, 17, 16, 16, 15, 16, 16, 15, 17, 13, 19, 11, 17, 18, 16, 13, 17, 16, -, 16, 16, 16, 20, 13, 16, 16
- slow: 14, 13, 15, 15, 14, 17, 16, 16, 15, 15, 15, 15, 16, 13, 19, 11, 17, 18, 16, 12, 17, 16, 18, 15, 15, 15, 19, 13, 15, 15
- fast: 15, 14, 16, 16, 16, 17, 16, 17, 16, 16, 16, 16, 18, 14, 20, 11, 18, 19, 17, 14, 18, 16, 19, 16, 17, 17, 20, 14, 16, 16

Samples whose search stopped, left out of the figures above:

- tt sample 23: trim: trim: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 3.32503e-05, timestep = 1.25e-20: trouble with node "xdut.xk.vom"

Every sample lies at least 6.6 sigma inside codes 2 and 29 at every corner, and the sample
sigma is under 2 codes at each. One tt sample's search stopped with 'timestep too small' on
the main hold node after the bench's two retries (reltol 1e-4, then the trapezoidal rule);
its cause has not been found, and it is listed rather than rerun.

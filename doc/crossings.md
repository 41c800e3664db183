# Crossings

Each block's shortest bench at the crossings of process, supply, temperature and
passives that the operating ranges allow beyond the three sign-off corners, on the
schematic. Made by `make crossings` (`signoff run crossings/crossings.toml`) at commit 1dc2baa;
this file is written by scripts/crossings.py from that run.

| corner | process | supply | temperature | resistors and caps |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

| row | limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| coupling_flat | >= -0.1 dB | -0.05527 | -0.08628 | -0.08125 | -0.05546 |
| dtmos_slope | >= 0.9 and <= 1.2 | 1.019 | 1.015 | 1.019 | 1.015 |
| dtmos_is_over_il | <= 0.2 | 3.09e-05 | 0.05281 | 3.095e-05 | 0.05272 |
| replica_hold_level | >= 0.17 V | 0.1929 | 0.3503 | 0.1966 | 0.3468 |
| gain_stage_gain | >= -1 and <= 1 % | -0.1072 | -0.6304 | -0.5212 | 0.9637 |
| gain_stage_headroom | >= 0 mV | 194.3 | 41.45 | 227.5 | 8.271 |
| gain_stage_stability | >= 60 deg | 68.2 | 66.01 | 64.02 | 69.81 |
| comparator_offset | >= -1 and <= 1 mV | 0.1675 | 0.06351 | 0.1083 | 0.2782 |
| function | >= 25 and <= 75 mV | 47.86 | 52.42 | 46.7 | 53.35 |

Every row holds at the four crossings. The closest are the gain stage's gain error with fast
devices and slow passives (+0.96% against 1%) and pair B's headroom there (8 mV above
4*phit + 50 mV): the feedback divider's rppd and the cascode bias resistor run high while
the devices run fast. Both stay rows of the crossing configuration; no block stopped working.

# Crossings

Each block's shortest bench at the crossings of process, supply, temperature and
passives that the operating ranges allow beyond the three sign-off corners, on the
schematic. Made by `make crossings` (`signoff run crossings/crossings.toml`) at commit c7095bd;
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
| gain_stage_gain | >= -0.5 and <= 0.5 % | 0.2814 | -0.3951 | 0.2119 | 0.194 |
| gain_stage_headroom | >= 50 mV | 110.4 | 54.68 | 115.2 | 51.93 |
| gain_stage_stability | >= 60 deg | 68.55 | 66.34 | 65.1 | 69 |
| comparator_offset | >= -1 and <= 1 mV | 0.09167 | -0.05849 | 0.1728 | 0.1204 |
| function | >= 25 and <= 75 mV | 47.72 | 52.41 | 46.6 | 53.4 |

Every row is met at every crossing.

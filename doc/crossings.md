# Crossings

Each block's shortest bench at the crossings of process, supply, temperature and
passives that the operating ranges allow beyond the three sign-off corners, on the
extracted layouts: the drawn blocks alone, the core channel's leaf corechan, and
the delivered cell howrip for the I/O rail's power-up. Made by `make crossings`
(`signoff run crossings/crossings.toml`) at commit 4f0111d; this file is written by
scripts/crossings.py from that run. A row that names its crossings is blank at the
others.

| corner | process | supply | I/O rail | temperature | resistors and caps |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 3.6 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V | 3 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 3 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 3.6 V | 85 C | wcs |

| row | limit | slow_cold_high | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| coupling_flat | >= -0.1 dB | -0.05147 | -0.07815 | -0.07466 | -0.05144 |
| dtmos_slope | >= 0.9 and <= 1.2 | 1.019 | 1.015 | 1.019 | 1.015 |
| dtmos_is_over_il | <= 0.2 | 3.089e-05 | 0.05281 | 3.099e-05 | 0.05272 |
| replica_hold_level | >= 0.17 V | 0.1929 | 0.3503 | 0.1966 | 0.3468 |
| gain_stage_gain | >= -0.5 and <= 0.5 % | 0.2813 | -0.3952 | 0.2119 | 0.1941 |
| gain_stage_headroom | >= 50 mV | 110.4 | 54.68 | 115.2 | 51.93 |
| gain_stage_stability | >= 60 deg | 66.21 | 64.15 | 62.26 | 67.05 |
| comparator_offset | >= -1 and <= 1 mV | 0.08427 | -0.04673 | 0.02243 | 0.1154 |
| function | >= 25 and <= 75 mV | 47.84 | 52.48 | 46.67 | 53.55 |
| rectifier_law | >= -10 and <= 10 % | -7.634 | -9.779 | -8.587 | -8.42 |
| coupling_flat_leaf | >= -0.1 dB | -0.06544 | -0.09383 | -0.09031 | -0.06566 |
| io_power_up_in | >= -0.7 V |  |  |  | -0.4861 |
| io_power_up_diode | <= 1.32 V |  |  |  | 0.7942 |
| io_power_up_no_flag | <= 0 |  |  |  | 0 |
| io_power_up | <= 0 |  |  |  | 0 |

Every row is met at every crossing.

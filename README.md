# howrip

howrip is a supply-ripple detector macro on IHP SG13G2. It raises FLAG when the peak AC
ripple on a 1.2 V digital core rail passes a trimmed 50 mV, so that firmware can slow the
clock before a brown-out reaches the DC level. The ripple is rectified by a DTMOS diode in
weak inversion, and a matched replica with the same load current and no input is subtracted,
so the rectified output follows the rectifier law dV = n*phit*ln I0(Vp/(n*phit)) whatever the
diode's load current. A gain stage makes VD = G*(VR + dV), and a clocked comparator compares
VD with one of 32 taps of a resistor string chosen by the trim code.

The analog blocks are transistor schematics. The core (both rectifiers, the bias mirror and
the gain stage) is drawn by a klayout.db script, and every macro bench simulates its extracted
netlist. The trim search is synthesisable SystemVerilog (`rtl/howrip_trim.sv`), checked in
Icarus and taken through the kit's stock OpenROAD flow on sg13g2_stdcell. A Python model
(`model/`) predicts the trip from the rectifier equation with parameters from block
simulations at each corner, and estimates its noise. The datasheet is doc/datasheet.md.
Everything not met or not built is listed in `signoff/pending`.

## Block diagram

    SENSE --[cpl main]--INM--[rect main]--VOM--+              VREF
                          |                    |                |
                          VB               [ota + fb] --VD--[cmp]--FLAG
                          |                    |                | \CLK
    AVSS  --[cpl rep ]--INR--[rect rep ]--VOR--+          [ladder]<--TRIM4..0
                                |    |                      | VB, VR, VTH
    IBIAS --[bias]-- IL sinks --+----+ , PB (gain stage, comparator)
                 (core = rect x2, bias, ota, fb; drawn)

| block | file | content |
|---|---|---|
| cpl | spice/cpl.spice | cap_cmim 6.14 pF (bottom plate on SIG) into IN, rhigh 668 kOhm to VB |
| rect | spice/rect.spice | DTMOS diode (sg13_lv_pmos 10u/2.5u in two fingers, gate, drain and n-well on OUT) with a 0.54 pF hold cap |
| bias | spice/bias.spice | IBIAS 1 uA into a cascoded NMOS diode, two 10.75 nA IL sinks, PB for the gain stage and the comparator |
| ota | spice/ota.spice | differential-difference amplifier: two PMOS pairs folded into NMOS cascodes whose sources sit at an NMOS diode's Vgs, PMOS second stage, indirect compensation |
| fb | spice/fb.spice | five rppd units (each drawn as six 64 um pieces), G = 1 + R2/R1 = 5, with a feed-forward cap across R2 |
| ladder | spice/ladder.spice | rppd string from VREF (150 kOhm) with VB 0.45 V, VR 30 mV and 32 taps through a 5-level tree of NMOS switches, written by spice/gen_ladder.py |
| cmp | spice/cmp.spice | PMOS preamplifier biased from PB, StrongARM latch, SR latch and clock buffer, with equal cap_cmim on both inputs |
| core | spice/core.spice, layout/core.py | rect x2, bias, ota and fb, drawn common-centroid with dummies |
| howrip | spice/howrip.spice | the macro |

## Pins

| pin | direction | description |
|---|---|---|
| AVDD | supply | 1.08 to 1.32 V, 0 to 85 C |
| AVSS | supply | ground |
| SENSE | input | the monitored core rail |
| IBIAS | input | 1 uA into the pin |
| VREF | input | 0.6 V reference, about 4 uA |
| CLK | input | 10 MHz comparator clock, AVDD level |
| TRIM4..TRIM0 | input | static trim code, TRIM4 the MSB |
| FLAG | output | high for each clock cycle in which the rectified ripple's crest is above the trip, so near the trip a pulse train at the ripple's frequency (doc/datasheet.md, Reading FLAG); it changes a few ns after a rising CLK edge and holds for the cycle, so a reader samples it on the falling edge |

## Results

<!-- results: written by scripts/results.py -->

Figures from the clean-clone CI run of commit c5732cc; each cell is the worst-case range over the row's supply and
temperature points at that corner. The netlist column says whether the bench
simulated the core's extracted layout (the other blocks are schematics) or
schematics only.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| function_tt | >= 25 and <= 75 mV | 49.3 |  |  | extracted core | met |
| function | >= 25 and <= 75 mV | 49.3 | 47.88 | 52.26 | extracted core | met |
| trip_trimmed | >= 40 and <= 60 mV | 47.17 to 53.21 | 46.42 to 52.37 | 46.39 to 52.57 | extracted core | met |
| trip_trimmed_10pct | >= 45 and <= 55 mV | 47.17 to 53.21 | 46.42 to 52.37 | 46.39 to 52.57 | extracted core | met (stretch, gates nothing) |
| trim_range | >= 2 and <= 29 | 13 to 17 | 12 to 16 | 13 to 18 | extracted core | met |
| supply_ripple_shift | <= 20 % | 3.66 | 2.759 | 4.339 | extracted core | met |
| supply_ripple_no_trip | <= 0 | 0 | 0 | 0 | extracted core | met |
| hf_50mhz | >= -1.5 and <= 1.5 dB | 0.7689 | 0.6803 | 1.049 | extracted core | met |
| hf_100mhz | >= -1.5 and <= 1.5 dB | 0.7552 | 0.6843 | 1.045 | extracted core | met (stretch, gates nothing) |
| response | <= 2 us | 1.35 | 1.4 | 1.4 | extracted core | met |
| supply_current | <= 60 uA | 14.77 |  |  | extracted core | met |
| model_agreement | <= 10 % | 2.083 | 2.003 | 0.7107 | model, parameters from the extracted core | met |
| gain_stage_stability | >= 60 deg | 65.53 | 66.64 | 64.78 | extracted core | met |
| logic_bench | <= 0 | 0 |  |  | RTL | met |
| logic_reset | <= 0 | 0 |  |  | RTL | met |
| flow_routed | <= 0 | 0 |  |  | RTL | met |
| flow_setup | >= 0 ns | 29.12 |  |  | RTL | met |
| flow_hold | >= 0 ns | 0.0985 |  |  | RTL | met |
| dtmos_slope | >= 0.9 and <= 1.2 | 1.011 | 1.019 | 1.015 | schematic | met |
| dtmos_is_over_il | <= 0.2 | 0.000814 | 3.097e-05 | 0.05269 | schematic | met |
| replica_hold_level | >= 0.17 V | 0.256 | 0.193 | 0.3502 | schematic | met |
| rectifier_law | >= -10 and <= 10 % | -8.311 | -7.348 | -9.677 | extracted core | met |
| coupling_flat | >= -0.1 dB | -0.06429 | -0.05527 | -0.08628 | schematic | met |
| gain_stage_gain | >= -0.5 and <= 0.5 % | 0.345 | 0.22 | 0.1529 | schematic | met |
| gain_stage_headroom | >= 50 mV | 92.48 | 115.2 | 51.91 | schematic | met |
| comparator_offset | >= -1 and <= 1 mV | 0.1748 to 0.2535 |  |  | schematic | met |
| comparator_pulses | <= 0 | 0 | 0 | 0 | schematic | met |
| search_below | >= 0 mV | 0.705 |  |  | extracted core | met |
| search_above | >= 0 mV | 0.7244 |  |  | extracted core | met |
| response_downward_start | <= 2 us | 1.2 | 1.25 | 1.25 | extracted core | met |
| response_downward_crest | >= 0 mV | 12.02 | 7.165 | 20.6 | extracted core | met |
| trim_wait | >= 0 us | 132.2 | 125.2 | 144.3 | model, parameters from the extracted core | met |
| trip_noise | <= 500 uV | 387.6 | 346.9 | 455.7 | model, parameters from the extracted core | met |
| production_untrimmed | >= -50 and <= 50 % | -1.41 | -0.289 | -2.87 | extracted core | met |
| production_trimmed | >= -20 and <= 20 % | -1.41 | -0.289 | -2.87 | extracted core | met |
| production_ramp | <= 0 | 0 | 0 | 0 | extracted core | met |

<!-- end of results -->

The drawn core is 21865 um^2 (137.6 x 158.8 um inside its substrate tie ring), with no DRC
error and LVS matched in the same run (`signoff/core.toml`, SIGNOFF PASS), where the gain
stage's closed-loop gain on the extracted core is within +0.16 to +0.35% of 1 + R2/R1 at the
three corners and its phase margin is 64.8 to 66.6 deg. The whole CI took 29.5 minutes on 8
cores. doc/core-layout.md shows the layout, doc/ci-time.md each bench's minutes in that run,
and doc/design_review.rst the design review with the run behind each finding.

## Sign-off

`signoff` is a tool that this project needs (installed on the machine; `signoff help`). It
runs every bench of `signoff/howrip.toml` at the corners of the locked limits
(`signoff/howrip.limits.toml`, an equal copy of the lock) and judges each figure, and for
the drawn core (`signoff/core.toml`, kind analog) it also runs DRC, LVS and extraction. Only
its last line SIGNOFF PASS means signed off. In the CI run of commit 1453bdd both
configurations ended SIGNOFF PASS, with nothing left in `signoff/pending`; the stretch rows
were met there too.

## Use

On a fresh machine of this kind (ngspice, KLayout, signoff and the IHP SG13G2 kit under
`$PDK_ROOT`):

    make bench    # draws the core, then the main function at tt: a 1 MHz tone swept in amplitude at trim code 16
    make test     # pytest on meas/, then `signoff run` whole on each configuration in signoff/

`make sim B=resp C=slow` runs one bench at one corner while working, `make logic` the trim
logic's Icarus benches and `make flow` its OpenROAD flow. `make plot` renders
doc/core-layout.png. Records too long for CI are make targets whose results are kept in
doc/: `make mismatch` (30 mismatch samples a corner of the trim code and of the untrimmed
trip on the extracted core, and the production step on the two samples whose codes lie
furthest from 16, doc/mismatch.md and the datasheet's spread), `make crossings` (each block's shortest bench at the crossings of
process, supply, temperature and passives, doc/crossings.md) and `make records` (the
model's trip against code, frequency, temperature and supply with transistor points at tt,
doc/records.md and the datasheet's curves). `make results` writes the table above, and
`make datasheet` the datasheet's tables, from the values of a whole sign-off run. The plots
need matplotlib, which `make records` installs.

## Layout of the tree

- `spice/`: one block a file (the ladder is written by `spice/gen_ladder.py`).
- `layout/`: `core.py` draws the core into build/layout/core.gds, and `plot.py` renders it.
- `benches/`: plain ngspice decks (`*.sp`) and command benches (`*.py`); `howrip_tb.py`
  writes the macro decks and `trimsearch.py` runs the trim search on the transistors by the
  trim logic's rule.
- `meas/`: the measurements (tone peak, trip from margins and flags, formula (1)), tested in
  `tests/`.
- `model/`: the model of the trip (the rectifier equation, the gain stage's response, the
  comparator's decisions) and of its noise, tested in `tests/`.
- `rtl/`: the trim search; `benches/howrip_trim_tb.sv` and `benches/howrip_trim_reset_tb.sv`
  are its Icarus benches, and `flow/` runs the OpenROAD flow on it.
- `signoff/`: the configurations, the locked limits and the pending list; `crossings/` and
  `records/` hold the configurations of the crossings, the records and the mismatch record,
  which CI does not run.
- `scripts/`: writers of the recorded tables in doc/ and of the results above.
- `tests/faults/`: planted faults, patches that signoff applies to a copy.
- `doc/`: the design review table (`design_review.rst`), design notes, layout figures and
  the recorded runs.

References: the slide set "On the minimum supply voltage for CMOS analog circuits:
rectifiers and oscillators" (Galup-Montoro, Schneider, Machado, Federal University of Santa
Catarina), rectifier part; Cardoso, de Carli, Galup-Montoro, Schneider, "Analysis of the
rectifier circuit valid down to its low-voltage limit", IEEE Transactions on Circuits and
Systems I, 2011.

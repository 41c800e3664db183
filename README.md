# howrip

howrip is a supply-ripple detector macro on IHP SG13G2. It raises FLAG when the peak AC
ripple on a 1.2 V digital core rail passes a trimmed 50 mV, so that firmware can slow the
clock before a brown-out reaches the DC level. A second channel watches the 3.3 V I/O rail
(3.0 to 3.6 V) and raises FLAGIO when its ripple passes a trimmed 137.5 mV, the same 4.2% of
its rail: its coupler divides the rail's ripple by 4/11, so its rectifier sees the core
channel's 50 mV. The ripple is rectified by a DTMOS diode in
weak inversion, and a matched replica with the same load current and no input is subtracted,
so the rectified output follows the rectifier law dV = n*phit*ln I0(Vp/(n*phit)) whatever the
diode's load current. A gain stage makes VD = G*(VR + dV), and a clocked comparator compares
VD with one of 32 taps of a resistor string chosen by the trim code.

The analog blocks are transistor schematics, each drawn by a klayout.db script. Each channel
is a drawn leaf (corechan, iochan) that places and wires its blocks, and the delivered cell
howrip holds both side by side: every bench of a channel simulates that channel's extracted
leaf, the benches between the channels the extracted howrip, and an integrator gets its GDS
and LEF abstract from `make layout`. The trim search is synthesisable SystemVerilog (`rtl/howrip_trim.sv`), checked in
Icarus and taken through the kit's stock OpenROAD flow on sg13g2_stdcell. A Python model
(`model/`) predicts the trip from the rectifier equation with parameters from block
simulations at each corner, and estimates its noise. The datasheet is doc/datasheet.md.
Everything not met or not built is listed in `signoff/pending`.

## Block diagram

The core channel (leaf corechan):

    SENSE --[cpl main]--INM--[rect main]--VOM--+              VREF
                          |                    |                |
                          VB               [ota + fb] --VD--[cmp]--FLAG
                          |                    |                | \CLK
    AVSS  --[cpl rep ]--INR--[rect rep ]--VOR--+          [ladder]<--TRIM4..0
                                |    |                      | VB, VR, VTH
    IBIAS --[bias]-- IL sinks --+----+ , PB (gain stage, comparator)
                 (core = rect x2, bias, ota, fb; drawn)

The I/O channel (leaf iochan) is the same leaf with the dividing coupler, its own core,
string and comparator:

    SENSEIO --[cpl_io main]--INM--[core]--VD--[cmp]--FLAGIO
                (Cc : Cs = 4 : 7)  |  IBIASIO    | VTH, CLK
    AVSS    --[cpl_io rep ]--INR---+         [ladder]<--TRIMIO4..0, VREF

The two leaves share AVDD, AVSS, VREF and CLK only, so neither channel's currents reach the
other's VB, VR or VTH.

| block | file | content |
|---|---|---|
| cpl | spice/cpl.spice, layout/cpl.py | cap_cmim 7.3 pF, 64 x 76 um (bottom plate on SIG) into IN, rhigh 668 kOhm to VB |
| cpl_io | spice/cpl_io.spice, layout/cpl_io.py | eleven equal cap_cmim strips 4.91 x 70 um in one common-centroid row: Cc four from SIG to IN, Cs seven from IN to AVSS (5.74 pF), a 32 fF cap_cmim that restores k = 4/11 against IN's other loads, rhigh 668 kOhm to VB, and a thick-oxide NMOS clamp on IN |
| rect | spice/rect.spice | DTMOS diode (sg13_lv_pmos 10u/2.5u in two fingers, gate, drain and n-well on OUT) with a 0.54 pF hold cap |
| bias | spice/bias.spice | IBIAS 1 uA into a cascoded NMOS diode, two 10.75 nA IL sinks, PB for the gain stage and the comparator |
| ota | spice/ota.spice | differential-difference amplifier: two PMOS pairs folded into NMOS cascodes whose sources sit at an NMOS diode's Vgs, PMOS second stage, indirect compensation |
| fb | spice/fb.spice | five rppd units (each drawn as six 64 um pieces), G = 1 + R2/R1 = 5, with a feed-forward cap across R2 |
| ladder | spice/ladder.spice, layout/ladder.py | rppd string from VREF (150 kOhm) with VB 0.45 V, VR 30 mV and 32 taps through a 5-level tree of NMOS switches, written by spice/gen_ladder.py |
| cmp | spice/cmp.spice, layout/cmp.py | PMOS preamplifier biased from PB, StrongARM latch, SR latch and clock buffer, with equal cap_cmim on both inputs |
| core | spice/core.spice, layout/core.py | rect x2, bias, ota and fb, drawn common-centroid with dummies |
| corechan | spice/corechan.spice, layout/howrip.py | the core channel's drawn leaf: its blocks and the wires between them, VDA and VD as separate pins |
| iochan | spice/iochan.spice, layout/howrip.py | the I/O channel's drawn leaf: corechan with cpl_io for cpl, drawn by the same code |
| howrip | spice/howrip.spice, layout/howrip.py | the delivered cell: both leaves in shared rings, each with VDA and VD joined, its GDS and LEF abstract |

## Pins

Their places on the cell's edges and metals are in doc/layout.md.

| pin | direction | description |
|---|---|---|
| AVDD | supply | 1.08 to 1.32 V, 0 to 85 C |
| AVSS | supply | ground |
| SENSE | input | the monitored core rail. After a fast rise it should stay up until the main hold node has discharged, because a fall before then can put more than the 1.65 V VGS rating across the DTMOS diode (doc/datasheet.md, Known behaviour) |
| IBIAS | input | 1 uA into the pin |
| VREF | input | 0.6 V reference, about 4 uA |
| CLK | input | 10 MHz comparator clock, AVDD level |
| TRIM4..TRIM0 | input | static trim code, TRIM4 the MSB |
| FLAG | output | high for each clock cycle in which the rectified ripple's crest is above the trip, so near the trip a pulse train at the ripple's frequency (doc/datasheet.md, Reading FLAG); it changes a few ns after a rising CLK edge and holds for the cycle, so a reader samples it on the falling edge |
| SENSEIO | input | the monitored I/O rail, 3.0 to 3.6 V. The I/O power-up rows hold for a rise or a fall in 1 us. As on SENSE, after a fast rise the rail should stay up until the main hold node has discharged |
| IBIASIO | input | 1 uA into the pin, the I/O channel's bias; at zero the channel is off and FLAGIO undefined |
| TRIMIO4..TRIMIO0 | input | the I/O channel's static trim code, TRIMIO4 the MSB |
| FLAGIO | output | as FLAG, for the I/O rail; after a step of the I/O rail it can stay high for some tens of us while the hold node discharges (doc/datasheet.md) |

## Results

<!-- results: written by scripts/results.py -->

Figures from the clean-clone CI run of commit f3d8e34; each cell is the worst-case range over the row's supply and
temperature points at that corner. The netlist column names the drawn blocks
whose extracted layout the bench simulated (the other blocks are schematics), or
says schematics only.

| row | limit | tt | slow | fast | netlist | status |
|---|---|---|---|---|---|---|
| function_tt | >= 25 and <= 75 mV | 49.28 |  |  | extracted core channel | met |
| function | >= 25 and <= 75 mV | 49.28 | 47.9 | 52.16 | extracted core channel | met |
| trip_trimmed | >= 40 and <= 60 mV | 47.15 to 53.35 | 47.84 to 53.89 | 47.77 to 53.98 | extracted core channel | met |
| trip_trimmed_10pct | >= 45 and <= 55 mV | 47.15 to 53.35 | 47.84 to 53.89 | 47.77 to 53.98 | extracted core channel | met (stretch, gates nothing) |
| trim_range | >= 2 and <= 29 | 15 to 19 | 14 to 19 | 15 to 20 | extracted core channel | met |
| supply_ripple_shift | <= 20 % | 4.704 | 3.686 | 6.137 | extracted core channel | met |
| supply_ripple_no_trip | <= 0 | 0 | 0 | 0 | extracted core channel | met |
| hf_50mhz | >= -1.5 and <= 1.5 dB | 0.7959 | 0.7016 | 1.095 | extracted core channel; cpl alone | met |
| hf_100mhz | >= -1.5 and <= 1.5 dB | 0.7974 | 0.6917 | 1.072 | extracted core channel; cpl alone | met (stretch, gates nothing) |
| response | <= 2 us | 1.35 | 1.35 | 1.4 | extracted core channel | met |
| supply_current | <= 60 uA | 15.07 |  |  | extracted core channel | met |
| model_agreement | <= 10 % | 2.129 | 2.077 | 0.7631 | model, parameters from the extracted core channel | met |
| gain_stage_stability | >= 60 deg | 64.9 | 66.12 | 64.16 | extracted core channel; cmp alone | met |
| logic_bench | <= 0 | 0 |  |  | RTL | met |
| logic_reset | <= 0 | 0 |  |  | RTL | met |
| flow_routed | <= 0 | 0 |  |  | RTL | met |
| flow_setup | >= 0 ns | 29.12 |  |  | RTL | met |
| flow_hold | >= 0 ns | 0.0985 |  |  | RTL | met |
| production_untrimmed | >= -50 and <= 50 % | -1.44 | -0.282 | -2.97 | extracted core channel | met |
| production_trimmed | >= -20 and <= 20 % | -1.44 | -0.282 | -2.97 | extracted core channel | met |
| production_ramp | <= 0 | 0 | 0 | 0 | extracted core channel | met |
| search_below | >= 0 mV | 0.718 |  |  | extracted core channel | met |
| search_above | >= 0 mV | 0.7145 |  |  | extracted core channel | met |
| crosstalk | <= 1 | 0.0005413 |  | 0.02139 | extracted howrip | met |
| response_io | <= 2 us | 1.35 |  |  | extracted I/O channel | met |
| trip_trimmed_io | >= 110 and <= 165 mV | 129.5 to 145.9 | 131.3 to 147.6 | 131.2 to 147.2 | extracted I/O channel | met |
| trip_trimmed_io_10pct | >= 123.75 and <= 151.25 mV | 129.5 to 145.9 | 131.3 to 147.6 | 131.2 to 147.2 | extracted I/O channel | met (stretch, gates nothing) |
| trim_range_io | >= 2 and <= 29 | 16 | 16 | 17 | extracted I/O channel | met |
| function_delivered | >= 25 and <= 75 mV | 49.24 | 47.87 | 52.12 | extracted howrip | met |
| io_power_up_in | >= -0.7 V | -0.539 | -0.5546 | -0.4575 | extracted howrip | met |
| io_power_up_diode | <= 1.32 V | 0.7549 | 0.7106 | 0.7627 | extracted howrip | met |
| io_power_up_no_flag | <= 0 | 0 | 0 | 0 | extracted howrip | met |
| io_power_up | <= 0 | 0 | 0 | 0 | extracted howrip | met |
| supply_ripple_io | <= 20 % | 4.714 | 3.685 | 6.15 | extracted I/O channel | met |
| supply_ripple_io_no_trip | <= 0 | 0 | 0 | 0 | extracted I/O channel | met |
| function_io | >= 110 and <= 165 mV | 135.2 | 131.3 | 143 | extracted I/O channel | met |
| io_stability | >= 60 deg | 64.9 |  |  | extracted I/O channel; cmp alone | met |
| dtmos_slope | >= 0.9 and <= 1.2 | 1.011 | 1.019 | 1.015 | extracted cpl | met |
| dtmos_is_over_il | <= 0.2 | 0.0008139 | 3.096e-05 | 0.05269 | extracted cpl | met |
| replica_hold_level | >= 0.17 V | 0.256 | 0.193 | 0.3502 | extracted cpl | met |
| rectifier_law | >= -10 and <= 10 % | -8.365 | -7.634 | -9.78 | extracted core channel; cpl alone | met |
| coupling_flat | >= -0.1 dB | -0.07476 | -0.06543 | -0.09385 | extracted core channel | met |
| gain_stage_gain | >= -0.5 and <= 0.5 % | 0.3449 | 0.22 | 0.1529 | extracted cmp, cpl | met |
| gain_stage_headroom | >= 50 mV | 92.48 | 115.2 | 51.91 | extracted cmp, cpl | met |
| comparator_offset | >= -1 and <= 1 mV | 0.03037 to 0.1043 |  |  | extracted cmp, ladder | met |
| comparator_pulses | <= 0 | 0 | 0 | 0 | extracted cmp, ladder | met |
| response_downward_start | <= 2 us | 1.25 | 1.25 | 1.25 | extracted core channel | met |
| response_downward_crest | >= 0 mV | 11.65 | 7.925 | 21.36 | extracted core channel | met |
| trim_wait | >= 0 us | 132.2 | 125.1 | 144.3 | model, parameters from the extracted core channel | met |
| trip_noise | <= 500 uV | 385.5 | 344.5 | 453.6 | model, parameters from the extracted core channel | met |

<!-- end of results -->

io_power_up_in and io_power_up_diode are judged in two runs, a rise of the I/O rail from 0 V
and a fall from its settled level, each in 1 us (benches/power_up.py). They are not claimed
for faster edges.

The delivered cell howrip is 98800 um^2 (566.58 x 174.38 um inside its boundary, the shared
supply rings included) and holds the leaves corechan (49419 um^2) and iochan (49939 um^2),
with no DRC error, LVS matched on all three and its LEF abstract passing signoff's lef check
(`signoff/macro.toml`, SIGNOFF PASS), where both channels draw 30.12 uA at tt. The I/O coupler alone divides by 4/11 within -0.29 to +0.15% at the
three corners (`signoff/cpl_io.toml`). The whole CI took 27.4 minutes on 8 cores. doc/layout.md shows the layout, doc/ci-time.md each bench's
minutes in that run, and doc/design_review.rst the design review with the run behind each
finding.

## Sign-off

`signoff` is a tool that this project needs (installed on the machine; `signoff help`). It
runs every bench of `signoff/howrip.toml` at the corners of the locked limits
(`signoff/howrip.limits.toml`, an equal copy of the lock) and judges each figure, and for
each drawn block (`signoff/core.toml`, `cpl.toml`, `cpl_io.toml`, `ladder.toml` and
`cmp.toml`) and the delivered cell (`signoff/macro.toml`, with both leaves), all of kind
analog, it also runs DRC, LVS and extraction with rows on that block alone, and on the
delivered cell the check of its LEF abstract. Only its last line SIGNOFF PASS means signed off. In the clean-clone CI run of
commit f3d8e34 all seven configurations ended SIGNOFF PASS. `signoff/pending` lists what is
not met or not built yet: the I/O benches' share of CI, and the modes for firmware with the records and the
datasheet that are remade with them.

## Use

On a fresh machine of this kind (ngspice, KLayout, signoff and the IHP SG13G2 kit under
`$PDK_ROOT`):

    make bench    # draws the blocks, then the main function at tt: a 1 MHz tone swept in amplitude at trim code 16
    make test     # pytest on meas/, then `signoff run` whole on each configuration in signoff/

`make sim B=resp C=slow` runs one bench at one corner while working, `make logic` the trim
logic's Icarus benches and `make flow` its OpenROAD flow. `make layout` draws every block and
the macro into build/layout/ (howrip.gds and howrip.lef are the delivered views), and
`make plot` renders the layout pictures in doc/. Records too long for CI are make targets whose results are kept in
doc/: `make mismatch` (30 mismatch samples a corner of the trim code and of the untrimmed
trip on the extracted macro (its record in doc/mismatch.md is from commit 7c0c7c8, on the extracted core), and the production step on the two samples whose codes lie
furthest from 16, doc/mismatch.md and the datasheet's spread), `make crossings` (each block's shortest bench at the crossings of
process, supply, temperature and passives, doc/crossings.md) and `make records` (the
model's trip against code, frequency, temperature and supply with transistor points at tt,
doc/records.md and the datasheet's curves). `make results` writes the table above, and
`make datasheet` the datasheet's tables, from the values of a whole sign-off run. The plots
need matplotlib, which `make records` installs.

## Layout of the tree

- `spice/`: one block a file (the ladder is written by `spice/gen_ladder.py`).
- `layout/`: one script a drawn block (`core.py`, `cpl.py`, `cpl_io.py`, `ladder.py`,
  `cmp.py`, with the drawing functions of `parts.py`), `howrip.py` for both leaves, the
  delivered cell and its LEF abstract, and `plot.py`, which renders them.
- `benches/`: plain ngspice decks (`*.sp`) and command benches (`*.py`); `howrip_tb.py`
  writes the decks around a leaf or the delivered cell and `trimsearch.py` runs the trim
  search on the transistors by the trim logic's rule.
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

# The drawn macro

![macro layout](macro-layout.png)

`layout/howrip.py` places the five block cells and wires them with straight segments that it
computes, into build/layout/macro.gds (cell macro, the drawn leaf with VDA and VD as separate
pins) and build/layout/howrip.gds (cell howrip: macro with the strap that joins VDA and VD,
the delivered cell), and writes build/layout/howrip.lef, the abstract of howrip. `make plot`
pictures howrip from that GDS with the blocks named (not from a simulation). Every wire is
checked in the script against the blocks' metal and the other nets' wires at the kit's
spacing before it is drawn.

- Left: the two couplers in one column as tall as the core, the main one above and the replica
  mirrored under it, 4 um apart (closer, their top plates' TopMetal1 edges put 2.9 fF between
  IN_M and IN_R). SENSE enters the main coupler's bottom plate (Metal5) on the left edge; the
  replica's bottom plate goes to the AVSS ring.
- Middle: the core. IN_M and IN_R run in fourth metal from the couplers' IN pins across the
  2 um gap into the core's INM and INR tracks; VB rises in third metal in the gap and crosses
  the core's top edge, over its tie ring, in fourth metal.
- Right: the threshold string at the top and the comparator under it, next to the digital
  pins. VR reaches the string in fourth metal over the core; PB and VD reach the comparator
  in fourth metal over the core, then in third metal under three fourth-metal lanes (IBIAS,
  VREF and VTH) between the core and the column. VTH leaves the string on its right, passes down beside it (across the TRIM lines,
  which stay in second metal), over the comparator's top and down the lane to INN.
- Pins: SENSE on the left edge (Metal5); TRIM4..0, CLK and FLAG on the right edge (Metal2);
  IBIAS and VREF on the bottom edge (Metal4); AVSS and AVDD are the two rings (TopMetal2, AVSS
  outside). Straps, in third metal (the replica's bottom plate in fifth), join each block's
  supply to a via stack under its ring.
- The LEF abstract of howrip gives its size, the pins on their metals, and obstructions on
  every metal: Metal1 to Metal5 over all but the outer 1.2 um (where only pins run), all of
  TopMetal1, and TopMetal2 inside the AVDD ring, so that no wire of the chip crosses the
  couplers, the core, the string or the hold nodes (design review R38).

| figure | value | source |
|---|---|---|
| macro area, inside its boundary | 49419 um^2 (283.4 x 174.38 um, both supply rings included; goal 50000 um^2) | `signoff run signoff/macro.toml`, howrip.area_um2 |
| block areas | core 21865, each coupler 5714, string 2430, comparator 1683 um^2 | the block configurations' area figures |
| DRC errors, LVS, LEF abstract | 0; matched; size, pins on their metals and all metal covered | `signoff run signoff/macro.toml`: drc, lvs, lef |
| supply current, AVDD, VREF and IBIAS | 15.07 uA at tt (limit 60 uA) | the same run, macro_supply_current |
| the leaf macro (VDA and VD apart), as the benches simulate it | DRC 0, LVS matched | `signoff run signoff/macro.toml --only drc,lvs`, run apart from that CI run on the same layout |
| wiring on IN_M and IN_R | 32.0 and 34.3 fF | `signoff extract signoff/howrip.toml macro`, meas/netcap.py |
| wiring on VO_M and VO_R | 35.2 and 34.8 fF (spread 0.38 fF) | the same |
| wiring on VD and VTH | 26.0 and 22.1 fF | the same |
| coupling at 1 MHz into IN_M | -0.075, -0.065 and -0.094 dB at tt, slow and fast (limit -0.1 dB) | `signoff run signoff/howrip.toml`, coupling_flat (benches/macro_ac.sp) |
| phase margin of the gain stage, loop broken between VDA and VD | 64.9, 66.1 and 64.2 deg at tt, slow and fast (limit 60 deg) | the same run, gain_stage_stability (benches/stab.py) |

Figures from the clean-clone CI run of commit b0d5e19, from the extracted layout; the wiring
figures from `signoff extract` on the same layout, run apart from CI.
The stability bench keeps VDA and VD apart as the leaf macro does and puts a copy of VD's
load on VDA: the divider's and a comparator's schematics and VD's extracted wiring (26 fF).

# Drawn core

![core layout](core-layout.png)

The core (rect x2, bias, ota, fb) is drawn by `layout/core.py` into build/layout/core.gds
(`make layout`) and pictured by `layout/plot.py` (`make plot`, from the extracted layout's GDS,
not from a simulation). The gain stage and the rectifiers stand on one vertical axis, the
bias cascodes and the feedback divider to their right.

- Top, full width: the input diode XN0 and its 1 uA copy XN3, 62 fingers of 2u x 10u in seven
  rows with a dummy at each end. Rows share their track channels and substrate-tie strips in
  pairs, and the XN0 and XN3 pieces swap sides from row to row. The two hold caps (mirrored,
  bottom plates on AVSS) and the NB and PB decoupling caps sit over these rows.
- Under them the six IL sink units, A B A B A B with dummies, the hold-node units in the
  middle; VO_M and VO_R leave downwards on one track, to the left and to the right.
- The rectifier row A B B A with its dummies, each finger in its own well; beside it, on the
  right, the bias cascodes XN0C and XN3C interleaved.
- The two gain-stage quads (ABBA over BAAB), pair A's well on the left and pair B's on the
  right; the fold nodes X1 and X2 run down the middle lane to the fold sinks and the cascodes.
- The tails (the two composite tails mirrored about the lane), the VN source and the PB diode.
- The fold sinks in two rows (A B A B over A B) with the VN diode, which share their
  channel; the compensation cap sits over them.
- The cascodes with the output sink, its diode and the fold-node bias, over a channel shared
  with the mirror, the output device and the PB copies of the bottom row, so that Y1, YD and
  VDA run only in that channel.
- Right: the feedback divider, five units of six 64 um rppd pieces each (R2A R2B R1 R2D R2C,
  R1 in the middle) with a dummy piece at each side, heads joined in first metal and every unit
  end at the top. FB leaves the junction of R1 and R2D on the array's outer track, which also
  takes the feed-forward cap, and runs straight to pair B's gate tracks.

A substrate tie ring runs around it, AVSS in third metal on the left and AVDD on the right.
The script also writes build/layout/core_wells.spice, the n-well junction capacitances that
the benches add beside the extracted netlist.

| figure | value | source |
|---|---|---|
| core area | 21865 um^2 (substrate tie ring 137.6 x 158.8 um) | `signoff run signoff/core.toml`, core.area_um2 |
| DRC errors | 0 | the same run, drc |
| LVS | matched | the same run, lvs |
| wiring capacitance on VO_M and VO_R | 34.89 fF and 34.76 fF (spread 0.13 fF) | the same run, hold_wiring_balance |
| wiring capacitance on FB, YD, Y1, VDA | 19.6, 10.5, 14.2 and 10.1 fF | `signoff extract signoff/core.toml core`, meas/netcap.py |
| closed-loop gain error on the extracted core | +0.35, +0.22 and +0.16 % at tt, slow and fast | `signoff run signoff/core.toml`, gain_stage_gain |
| phase margin of the gain stage | 64.9, 66.1 and 64.2 deg at tt, slow and fast, now on the extracted macro (65.5, 66.6 and 64.8 deg on the extracted core alone, clean-clone CI run of c5732cc) | `signoff run signoff/howrip.toml`, gain_stage_stability |
| planted layout fault (a DTMOS well tie on its source) | caught by LVS | `signoff run signoff/core.toml`, faults |

The runs were made with spice/ota.spice's tracking
fold-node bias (XND in place of the 300 kOhm rppd). The straight divider of the first drawing
made the core 77684 um^2 and left FB with about 61 fF of wiring; the fold and the shared
channels bring it to 21865 um^2, and FB, YD, Y1 and VDA to about a third of their former
wiring.

# Drawn blocks

The couplers, the threshold string and the comparator are drawn by their own klayout.db
scripts (`layout/cpl.py`, `layout/ladder.py`, `layout/cmp.py`, with the small drawing
functions of `layout/parts.py`) and signed off on their own by `signoff/cpl.toml`,
`signoff/ladder.toml` and `signoff/cmp.toml`. The pictures are made by `make plot` from the
GDS, not from a simulation.

| block | area | row on the block alone (tt, slow, fast), extracted | planted fault |
|---|---|---|---|
| cpl (each of two) | 5714 um^2 (74.0 x 77.2 um) | coupling_loss at 1 MHz: -0.060, -0.051 and -0.078 dB (limit -0.1 dB) | Rb drawn without its bends: caught by coupling_loss |
| ladder | 2430 um^2 (49.6 x 49.0 um) | ladder_tap_ratio, VTH(16)/VREF: 0.424066, 0.423968 and 0.424163 (limits 0.42322 and 0.42491) | none |
| cmp | 1683 um^2 (45.5 x 37.0 um) | cmp_offset: +0.094, +0.034 and -0.034 mV (limit 1 mV); cmp_flag_pulses 0, 0 and 0 | INN input cap drawn 11 x 12 um: caught by LVS |

Figures from the clean-clone CI run of commit b0d5e19 (`signoff run` on each block's configuration); every block there had DRC 0 and LVS matched.

![coupler layout](cpl-layout.png)

The coupler is one cell, used twice in the macro (the replica mirrored). The 64 x 76 um MIM
cap has SIG on its bottom plate (Metal5) and IN on its top plate; the rhigh bias resistor (ten
legs) stands beside the cap on the core's side inside its own substrate tie ring, and IN, VB
and AVSS leave on that side.

![string layout](ladder-layout.png)

The 31 code-step units run in one row in order with a dummy unit at each end, joined in a
serpentine. The four outer stretches are one bent rppd piece each, below the units with their
contacts facing them. The 16 leaf switches sit over their taps and the 15 inner switches in a
second row in tree order, with the TRIM lines and their inverters at the top, away from VB and
VR, which leave on the left. The 32 um VB cap lies over the string with its bottom plate on
AVSS.

![comparator layout](cmp-layout.png)

The comparator's two halves are mirrored about a horizontal axis, INP above and INN below: the
input caps, the preamplifier's load caps and the SR latch's caps each as a mirrored pair, the
preamplifier pair as four units A B B A between dummies, and each rhigh load as two series
pieces stacked A B B A. O1 and O2 swap lanes at the axis so that each sees the same clock
coupling (doc/design-notes.md). The clock buffer and the SR latch stand at the right edge,
where CLK and FLAG leave; INP, INN and PB enter on the left.

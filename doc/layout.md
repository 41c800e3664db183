# The drawn macro

![howrip layout](macro-layout.png)

The delivered cell howrip holds two channels side by side, each a drawn leaf cell of its own.
The leaf corechan watches the 1.2 V core rail through the coupler cell cpl, and the leaf
iochan watches the 3.3 V I/O rail through cpl_io (drawn by `layout/cpl_io.py`). `layout/howrip.py` draws both
leaves from one floorplan, in which the coupler cell and the names of the channel's own pins
are the only difference, and writes build/layout/corechan.gds, build/layout/iochan.gds,
build/layout/howrip.gds and build/layout/howrip.lef, the abstract of howrip. Every wire of a
leaf and of howrip is checked in the script against the placed cells' metal and the other
nets' wires at the kit's spacing before it is drawn. `make plot` pictures howrip from its GDS
with each block named by its leaf (not from a simulation).

## The leaves

A leaf is a whole channel with VDA and VD as separate pins (spice/corechan.spice,
spice/iochan.spice). It is the cell that the channel's benches simulate, extracted, with VDA
and VD joined in the bench as howrip joins them.

- Left: the two couplers in one column as tall as the core, the main one above and the replica
  mirrored under it, 4 um apart (closer, their top plates' TopMetal1 edges put 2.9 fF between
  IN_M and IN_R). SENSE enters the main coupler's bottom plate (Metal5) on the left edge; the
  replica's bottom plate goes to the AVSS ring.
- Middle: the core. IN_M and IN_R run in fourth metal from the couplers' IN pins across the
  2 um gap into the core's INM and INR tracks; VB rises in third metal in the gap and crosses
  the core's top edge, over its tie ring, in fourth metal.
- Right: the threshold string at the top and the comparator under it. VR reaches the string
  in fourth metal over the core; PB and VD reach the comparator in fourth metal over the core,
  then in third metal under three fourth-metal lanes (IBIAS, VREF and VTH) between the core
  and the column. VTH leaves the string on its right, passes down beside it (across the TRIM
  lines, which stay in second metal), over the comparator's top and down the lane to INN.
- Digital lines, in second metal on the string's and the comparator's right: TRIM4..0 rise
  to the top edge, and FLAG and CLK descend to the bottom edge, CLK the nearer to the right
  edge. No pin is on the right edge, where the other leaf meets this one in howrip.
- Pins: SENSE on the left edge (Metal5), TRIM4..0 on the top edge (Metal2), IBIAS (Metal4)
  and FLAG (Metal2) on the bottom edge. VDA, VD, VREF (Metal4) and CLK (Metal2) end 1.3 um
  inside the bottom edge, where howrip joins them. AVSS and AVDD are the two rings
  (TopMetal2, AVSS outside). Straps join each block's supply to its ring (table below).

iochan's pins are SENSEIO, IBIASIO, TRIMIO4..0 and FLAGIO in place of SENSE, IBIAS, TRIM4..0
and FLAG; the rest are named as corechan's.

## The delivered cell

The leaf corechan stands on the left and iochan, mirrored, on the right, so that SENSE and SENSEIO
enter on the outer edges and the digital lines of both channels meet in the middle, away
from the couplers and the hold nodes. The leaves overlap by 3.2 um, so their AVSS bars
coincide: one AVSS ring runs around both with one bar between them. Each leaf keeps its own
AVDD ring, and the two are joined in TopMetal1 under the middle AVSS bar at the bottom and
top corners. howrip adds nothing inside a leaf's AVDD ring, so each leaf's surroundings in the
benches are those it has in howrip, save the other leaf beyond the middle AVSS bar and the
joins along the bottom edge.

howrip draws its joins 1.3 to 1.7 um above the bottom edge, inside its abstract's
obstruction: a fourth-metal strap from VDA to VD in each leaf, a fourth-metal VREF wire and a
second-metal CLK wire from one leaf to the other, with one pin each in the middle of the
bottom edge. The channels share only AVDD, AVSS, VREF and CLK.

Each edge pin runs 1.5 um into the cell, VREF and CLK 1.7 um.

| pin | edge | metal | place (um from the lower left corner) |
|---|---|---|---|
| AVDD | all four | TopMetal2 | one ring around each leaf, 4.6 to 6.6 um inside its edges (x 4.6 to 278.8 and 284.8 to 561.98), the two joined inside the cell |
| AVSS | all four | TopMetal2 | the outer ring, 0.6 to 2.6 um inside the edges, and the bar between the leaves at x 280.8 to 282.8 |
| SENSE | left | Metal5 | y 126.04 to 128.04 |
| IBIAS | bottom | Metal4 | x 233.23 to 233.63 |
| VREF | bottom | Metal4 | x 280.60 to 281.00 |
| CLK | bottom | Metal2 | x 282.65 to 282.95 |
| TRIM4..TRIM0 | top | Metal2 | x 276.45 to 279.15, at a 0.6 um pitch, TRIM4 on the left |
| FLAG | bottom | Metal2 | x 276.45 to 276.75 |
| SENSEIO | right | Metal5 | y 126.04 to 128.04 |
| IBIASIO | bottom | Metal4 | x 329.97 to 330.37 |
| TRIMIO4..TRIMIO0 | top | Metal2 | x 284.45 to 287.15, at a 0.6 um pitch, TRIMIO4 on the right |
| FLAGIO | bottom | Metal2 | x 286.85 to 287.15 |

The LEF abstract of howrip gives its size, the pins on their metals, and obstructions on
every metal: Metal1 to Metal5 over all but the outer 1.2 um (where only pins run), all of
TopMetal1, and TopMetal2 inside each AVDD ring, so that no wire of the chip crosses a
coupler, a core, a string or a hold node (design review R38).

| figure | value | source |
|---|---|---|
| corechan area, inside its boundary | 49419 um^2 (283.40 x 174.38 um, its rings included; at most 50000 um^2) | `make layout` (printed by layout/howrip.py), and corechan.area_um2 of `signoff run signoff/macro.toml` |
| iochan area, inside its boundary | 49939 um^2 (286.38 x 174.38 um; at most 50000 um^2) | the same, iochan.area_um2 |
| howrip area, inside its boundary | 98800 um^2 (566.58 x 174.38 um; at most 105000 um^2) | the same, howrip.area_um2 |
| block areas (bounding boxes) | core 21865, cpl 5714 and cpl_io 5944 each, string 2430, comparator 1683 um^2 | printed by layout/howrip.py |
| DRC errors, LVS, LEF abstract | 0 and matched on howrip, corechan and iochan; the LEF's size, pins on their metals and all metal covered | the same run (SIGNOFF PASS): drc, lvs, lef |
| supply current, both channels | 30.12 uA at tt (limit 60 uA) | the same run, supply_current_both, on the extracted howrip |
| wiring on IN_M and IN_R, corechan | 32.04 and 34.25 fF | `signoff extract signoff/macro.toml corechan`, meas/netcap.py |
| wiring on IN_M and IN_R, iochan | 59.10 and 61.02 fF, of which 45.75 fF is cpl_io's own | `signoff extract signoff/macro.toml iochan` and `signoff extract signoff/cpl_io.toml cpl_io`, meas/netcap.py |
| wiring on VO_M and VO_R | 35.22 and 34.84 fF in corechan, 35.23 and 34.84 fF in iochan | the same extractions |
| wiring on VD and VTH, each leaf | 25.96 and 22.11 fF | the same |
| wiring on VD joined to VDA in howrip | 42.21 fF in each channel | `signoff extract signoff/macro.toml howrip`, meas/netcap.py |
| coupling at 1 MHz into IN_M, core channel | -0.075, -0.065 and -0.094 dB at tt, slow and fast (limit -0.1 dB) | coupling_flat of the clean-clone CI run of commit f3d8e34, on the extracted corechan |
| phase margin of the gain stage, core channel | 64.9, 66.1 and 64.2 deg at tt, slow and fast (limit 60 deg) | gain_stage_stability of the same run; io_stability 64.9 deg at tt on iochan |

The areas and wiring figures are from this layout and its extracted netlists (`make layout`
and `signoff extract`); the checks, the supply current, the coupling and the phase margin are
from the clean-clone CI run of commit f3d8e34, which simulated the extracted leaves and the
extracted howrip. The wiring figures of corechan equal, to the 0.1 fF recorded, those
extracted from the single-channel macro of commit b0d5e19.

## Supply straps

Each block's supply reaches its ring through a strap at least 1 um wide (design review R50).
The extraction is capacitance only, so the straps' resistances below are computed by hand
from the drawn geometry, which `layout/howrip.py` prints, with the typical sheet resistance
of 88 mOhm/sq for Metal3 to Metal5 (73 to 103 mOhm/sq) from the SG13G2 Process
Specification Rev. 1.2, section 2.13. The length is that of the drawn strap, from the
block's pin or rail to the ring's centre line. Both leaves have the same straps.

| block | net | strap | metal | width (um) | length (um) | squares | resistance (Ohm) |
|---|---|---|---|---|---|---|---|
| core | AVSS | rail to the bottom ring | Metal3 | 1.00 | 5.90 | 5.9 | 0.52 |
| core | AVSS | rail to the top ring | Metal3 | 1.00 | 7.46 | 7.5 | 0.66 |
| core | AVDD | rail to the bottom ring | Metal3 | 1.00 | 2.40 | 2.4 | 0.21 |
| core | AVDD | rail to the top ring | Metal3 | 1.00 | 3.96 | 4.0 | 0.35 |
| main coupler | AVSS | tie ring to the core's AVSS rail | Metal4 | 1.00 | 3.33 | 3.3 | 0.29 |
| replica coupler | AVSS | tie ring to the core's AVSS rail | Metal4 | 1.00 | 3.33 | 3.3 | 0.29 |
| replica coupler | AVSS | bottom plate to the left ring | Metal5 | 2.00 | 8.31 | 4.2 | 0.37 |
| string | AVSS | pin to the top ring | Metal3 | 1.00 | 8.93 | 8.9 | 0.79 |
| string | AVDD | pin to the top ring | Metal3 | 1.00 | 6.11 | 6.1 | 0.54 |
| comparator | AVDD | rail to the right ring | Metal3 | 1.00 | 9.33 | 9.3 | 0.82 |
| comparator | AVSS | tie ring to the bottom ring | Metal3 | 2.00 | 74.64 | 37.3 | 3.28 |

Each third-metal strap meets its ring through a via stack of four Via3, four Via4, one
TopVia1 and one TopVia2, about 7.8 Ohm at the typical via resistances of section 2.14 of the
same specification, more than most straps themselves. The comparator's tie ring takes its
strap through four Via1 and four Via2 (about 4.5 Ohm), so its ground reaches the ring through
some 16 Ohm in all, against some 48 Ohm with the former 0.29 um strap and single cuts. The
string's supply pins stand on one Via1 and one Via2 cut inside the block (about 18 Ohm), so
by hand its 4 uA lift its foot by about 0.1 mV, most of it in those two cuts.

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

The coupler is one cell, used twice in corechan (the replica mirrored) as cpl_io is in
iochan. The 64 x 76 um MIM cap has SIG on its bottom plate (Metal5) and IN on its top plate;
the rhigh bias resistor (ten legs) stands beside the cap on the core's side inside its own
substrate tie ring, and IN, VB and AVSS leave on that side.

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

# Drawn core

![core layout](core-layout.png)

The core (rect x2, bias, ota, fb) is drawn by `layout/core.py` into build/layout/core.gds
(`make layout`) and pictured by `layout/plot.py` (`make plot`, from the extracted layout's GDS,
not from a simulation). From the top down come the two hold caps, the rectifier row
(A B B A), the two gain-stage quads, the cascodes with the output sink, the fold sinks with
their diode, the gain stage's PMOS row, the bias cascodes, the feedback divider with the
cascode bias resistor and, to its left, the feed-forward cap across R2, the IL sink row
between the halves of the input diode, and the 1 uA copy of the input diode. A substrate tie
ring runs around it. The script also writes build/layout/core_wells.spice, the n-well
junction capacitances that the benches add beside the extracted netlist.

| figure | value | source |
|---|---|---|
| core area | 77684 um^2 (substrate tie ring 429.4 x 180.8 um) | CI runs of d3b5454 and bdf6eaf, core.area_um2 |
| DRC errors | 0 | CI runs of d3b5454 and bdf6eaf, drc |
| LVS | matched | CI runs of d3b5454 and bdf6eaf, lvs |
| wiring capacitance on VO_M and VO_R | 69.3 fF and 69.0 fF (spread 0.28 fF) | `signoff run signoff/core.toml` at commit 1ce481a |
| closed-loop gain error on the extracted core | -0.23, -0.32 and +0.21 % at tt, slow and fast | CI run of bdf6eaf, gain_stage_gain |
| planted layout fault (a DTMOS well tie on its source) | caught by LVS | CI runs of d3b5454 and bdf6eaf, faults |

The core is far larger than the plan's 120 x 80 um, mostly because the feedback divider's
five rppd units are drawn straight (384 um each) and the fold sinks are 405 um^2 each.

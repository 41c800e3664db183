# Drawn core

![core layout](core-layout.png)

The core (rect x2, bias, ota, fb) is drawn by `layout/core.py` and pictured by
`layout/plot.py` (`make plot`). The GDS is built by `make layout` into
build/layout/core.gds. From the top down come the two hold caps, the rectifier row
(A B B A), the two gain-stage quads, the cascodes with the output sink, the fold sinks with
their diode, the gain stage's PMOS row, the bias cascodes, the feedback divider with the
cascode bias resistor, the IL sink row between the halves of the input diode, and the 1 uA
copy of the input diode. A substrate tie ring runs around it.

## Figures

| figure | value | source |
|---|---|---|
| core area | 78757 um^2 (substrate tie ring 429.4 x 183.3 um) | signoff run signoff/core.toml, core.area_um2 |
| DRC errors | 0 | signoff run signoff/core.toml, drc |
| LVS | matched | signoff run signoff/core.toml, lvs |
| wiring capacitance on VO_M and VO_R | 71.2 fF and 71.0 fF | signoff extract signoff/core.toml core |

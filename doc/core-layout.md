# Drawn core

![core layout](core-layout.png)

The core (rect x2, bias, ota, fb) is drawn by `layout/core.py` and pictured by
`layout/plot.py` (`make plot`). The GDS is built by `make layout` into
build/layout/core.gds. From the top down: the two hold caps, the rectifier row (A B B A),
the two gain-stage quads, the gain stage's NMOS and PMOS rows, the bias cascodes, the
feedback divider and the cascode bias resistor, the IL sink row between the halves of the
input diode, and the 1 uA copy of the input diode. A substrate tie ring runs around it.

## Figures

| figure | value | source |
|---|---|---|
| area inside the substrate tie ring | 69782 um^2 (429.4 x 162.4 um) | signoff run signoff/core.toml, core.area_um2 |
| DRC errors | 0 | signoff run signoff/core.toml, drc |
| LVS | matched | signoff run signoff/core.toml, lvs |

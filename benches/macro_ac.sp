* macro_ac: the coupling at 1 MHz on the macro (design review R2): IN_M over the source, with
* IN_M loaded by its rectifier at the quiet operating point and by the macro's wiring
* between the coupler and the core. SENSE drives the macro through 50 Ohm; code 16, the clock
* at rest, VDA and VD joined as in the delivered cell. Small-signal: the diode at its quiet
* conductance.
* Figures: h1m_db (IN_M over the source at 1 MHz), corner_khz (the -3 dB high-pass corner).
* Netlist: the leaf corechan, extracted where the configuration gives its layout
.include $ROOT/benches/macro_quiet.inc
Vs senses 0 dc {vsense} ac 1
Rs senses sense 50
XDUT avdd 0 sense ibias vref clk t4 t3 t2 t1 t0 flag vd vd corechan
.save v(xdut.inm)
.control
op
ac dec 50 1k 100meg
let h = db(v(xdut.inm))
meas ac h1m_db find h at=1meg
meas ac fcorner when h=-3.0103 rise=1
let corner_khz = fcorner/1e3
print h1m_db corner_khz
.endc
.end

* cpl_ac: the coupling network's response at 1 MHz, loaded by its rectifier (design review R2).
* SENSE drives the main cpl through 50 Ohm; IN carries the rect with its IL sink from the
* bias block at the quiet operating point; VB as the ladder gives it (behind 30 kOhm, with
* its decoupling cap). Small-signal: the diode at its quiet conductance.
* Figures: h1m_db (IN over the source at 1 MHz), corner_khz (the -3 dB high-pass corner).
* Netlists: one block at a time, not the macro: the coupler is the drawn cell's extraction,
* rect and bias are simulated from their schematics
.include $ROOT/spice/rect.spice
.include $ROOT/spice/bias.spice
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib vom vor pb bias
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCVB vb 0 cap_cmim w=32u l=32u
Vs senses 0 dc {vsense} ac 1
Rs senses sense 50
XCM sense inm vb 0 cpl
XRM inm vom 0 rect
XCR 0 inr vb 0 cpl
XRR inr vor 0 rect
.save v(inm)
.control
op
ac dec 50 1k 100meg
let h = db(v(inm))
meas ac h1m_db find h at=1meg
meas ac fcorner when h=-3.0103 rise=1
let corner_khz = fcorner/1e3
print h1m_db corner_khz
.endc
.end

* dtmos_dc: the DTMOS diode's Is and n, its Is/IL and the replica's quiet hold level
* (design review R3). The rectifier law uses Is and n from this bench at each corner.
* Part 1: the replica path as built (cpl, rect, bias) at its operating point: IL and VO_R.
* Part 2: the rect's diode alone, OUT held at the quiet hold level, IN stepped to
*   v1 = 40 mV and v2 = 80 mV above OUT. For I = Is*(exp(v/(n*phit)) - 1) with v2 = 2*v1,
*   I2/I1 = exp(v1/(n*phit)) + 1, so n = v1/(phit*ln(I2/I1 - 1)) and Is = I1/(I2/I1 - 2).
* Netlists: one block at a time, not the macro: the coupler is the drawn cell's extraction,
* rect and bias are simulated from their schematics
.include $ROOT/spice/rect.spice
.include $ROOT/spice/bias.spice
Vdd avdd 0 {vdd}
* bias current: 1 uA with a 100 MOhm source resistance
Ib avdd ib 1u
Rib avdd ib 100meg
* VB as the ladder gives it (0.45 V behind about 30 kOhm, decoupled)
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCR 0 inr vb 0 cpl
XRR inr vor 0 rect
XB avdd 0 ib vom vor pb bias
* the main sink's load: a twin rect held quiet
XCM 0 inm vb 0 cpl
XRM inm vom 0 rect
* part 2: a rect alone, IN driven through 1 kOhm (sense included), OUT held
Vo out 0 0.26
Vin in0 0 0.30
Rin in0 in 1k
XRT in outx 0 rect
Vsense outx out 0
* thermal voltage from the circuit temperature
Bphit phit 0 V = 8.617333e-5*(temper + 273.15)
.save i(vsense) i(vvb) v(vor) v(phit)
.control
* one sweep gives both points; the replica's operating point does not depend on vin
dc vin 0.30 0.34 0.04
let il = -i(vvb)[0]/2
let vor_v = v(vor)[0]
let phit = v(phit)[0]
* v1 = in - out = 40 mV and 80 mV (1 kOhm drops pA*kOhm: negligible)
let i1 = i(vsense)[0]
let i2 = i(vsense)[1]
let r = i2/i1
let n = 0.04/(phit*ln(r - 1))
let is_pa = 1e12*i1/(r - 2)
let is_over_il = i1/(r - 2)/il
let il_na = 1e9*il
print n is_pa is_over_il il_na vor_v
.endc
.end

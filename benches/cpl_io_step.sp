* cpl_io_step: the I/O rail stepped from 0 to 3.6 V in 1 us and back, IN and the hold node
.include $ROOT/spice/rect.spice
.include $ROOT/spice/bias.spice
.param hold=100u
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib vom vor pb bias

* vb as the string gives it
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCVB vb 0 cap_cmim w=32u l=32u

* the falling step comes 100 us after the rising one, when the hold node is back near its
* quiet level; a shorter hold is the worse case
Vs sios 0 pwl(0 0 5u 0 6u 3.6 {6u + hold} 3.6 {7u + hold} 0)
Rs sios sio 50
XCM sio inm vb 0 cpl_io
XRM inm vom 0 rect
XCR 0 inr vb 0 cpl_io
XRR inr vor 0 rect
.save v(inm) v(vom) v(sios) i(vvb)
.tran 20n {hold + 30u}

.control
op
* the clamp is read by its diodes' names, so this deck runs on the schematic
* VB feeds both diodes' IL and both clamps' leakage
let vb_na = -i(vvb) * 1e9
let in_quiet_v = v(inm)
echo "in_quiet_v = $&in_quiet_v"
echo "vb_na = $&vb_na"
run
let gap = abs(v(vom) - v(inm))
let in_min_v = vecmin(v(inm))
let in_max_v = vecmax(v(inm))
let out_in_max_v = vecmax(gap)
print in_min_v in_max_v out_in_max_v
.endc
.end

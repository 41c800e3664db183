* stab: phase margin of the difference-gain stage's loop, broken at the amplifier output
* LBRK (1 MH) joins the amplifier output VDA to the load node VD at DC only, so the operating
* point is the closed-loop one. At AC, VD is driven by the injection source through CBIG (1 F):
* it feeds the real fb, whose FB returns to pair B, and the real comparator input. The
* amplifier side VDA carries a copy of the same load (a second comparator and a second fb
* whose foot returns through CFOOT, so it draws no DC), so the amplifier sees its real load
* while the loop is open. Return ratio T = -v(VDA)/v(VD); pm_deg = 180 + phase(T) at |T| = 1.
* The hold nodes are the real rectifiers at their quiet level (cpl, rect, bias), PB and the IL
* sinks come from the bias block, VR from a source behind 20 kOhm (the ladder's tap).
* Figures: pm_deg, ugf_khz (loop crossing), t0_db (loop gain at 100 Hz).
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib vom vor pb bias
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCM 0 inm vb 0 cpl
XCR 0 inr vb 0 cpl
XRM inm vom 0 rect
XRR inr vor 0 rect
Vvr vrs 0 0.03
Rvr vrs vr 20k
XA avdd 0 vom vor vr fb vda pb ota
* loop break at the amplifier output
LBRK vda vd 1e6
CBIG vd vinj 1
Vinj vinj 0 dc 0 ac 1
* return side: fb into pair B and the comparator (clock at rest, VTH behind 50 kOhm)
XF vd fb 0 fb
Vth vths 0 0.25
Rth vths vth 50k
Vclk clk 0 0
XC avdd 0 vd vth clk pb flag cmp
* amplifier side: a copy of the load
XFC vda fbc foot fb
CFOOT foot 0 1
Rth2 vths vth2 50k
XCC avdd 0 vda vth2 clk pb flag2 cmp
.save v(vda) v(vd)
.control
op
ac dec 50 10 100meg
let t = -v(vda)/v(vd)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=100
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let ugf_khz = fc/1e3
print pm_deg ugf_khz t0_db
.endc
.end

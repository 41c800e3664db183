* stab: phase margin of the gain stage's loop on the core, broken between VDA and VD
* LBRK (1 MH) joins the amplifier output VDA to VD at DC only, so the operating point is the
* closed-loop one. At AC the injection source drives VD through CBIG (1 F): VD feeds the core's
* own feedback divider, whose FB returns to pair B, and the comparator's input. VDA carries a
* copy of that load (a second comparator, and fb's schematic whose foot returns through
* CFOOT so that it draws no DC), so the amplifier sees its real load with the loop open.
* Return ratio T = -v(VDA)/v(VD); pm_deg = 180 + phase(T) where |T| = 1.
* Figures: pm_deg, ugf_khz (loop crossing), t0_db (loop gain at 100 Hz).
* fb's load copy is simulated from its schematic
.include $ROOT/spice/fb.spice
.include $ROOT/build/layout/core_wells.spice
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg

* rectifier inputs as the couplers and the ladder hold them
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCVB vb 0 cap_cmim w=32u l=32u
XCM 0 inm vb 0 cpl
XCR 0 inr vb 0 cpl
Vvr vrs 0 0.03
Rvr vrs vr 20k

XK avdd 0 inm inr ib vr vda vd pb core
* hold-node well junctions beside the core; the pair sources' junctions are left out (their
* ends both on ground), since the extracted and the schematic core name those nodes apart
* and the loop barely moves them
XWELLS xk.vom xk.vor 0 0 0 core_wells

* loop break
LBRK vda vd 1e6
CBIG vd vinj 1
Vinj vinj 0 dc 0 ac 1

* comparator on VD, clock at rest, VTH behind 50 kOhm
Vth vths 0 0.25
Rth vths vth 50k
Vclk clk 0 0
XC avdd 0 vd vth clk pb flag cmp

* load copy on VDA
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

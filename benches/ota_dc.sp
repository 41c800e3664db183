* ota_dc: DC sweep of the gain stage (ota with fb) in its loop (design review R4).
* INAN is the real replica hold node (cpl, rect and the bias block's IL sink) at this corner's
* quiet level; INAP follows it plus the swept difference vm (an ideal follower in the bench)
* through 1 MOhm onto a hold-sized cmim. PB and its 1 uA come from the bias block; VR from a
* source behind 20 kOhm; the output carries the comparator's input (clock at rest).
* The sweep covers dV = vm = -30 to +60 mV.
* Figures:
*   gain_err_pct   worst signed error of dVD/d(VO_M - VO_R) against VD/FB (the realized
*                  1 + R2/R1) at dV = 0, 20 and 50 mV (VD about 0.15, 0.25, 0.40 V)
*   headroom_mv    least source-drain voltage of pair B over that range, less 4*phit + 50 mV
*   offset_mv      input-referred systematic offset FB - VR - (INAP - INAN) at dV = 0
*   iota_ua        the gain stage's own AVDD current (feedback current included)
* Netlists: one block at a time, not the macro: the coupler and the comparator are the drawn
* cells' extractions; rect, bias, ota and fb are simulated from their schematics
.include $ROOT/spice/rect.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/fb.spice
Vdd avdd 0 {vdd}
Via avdd avdda 0
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib ilm inan pb bias
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCR 0 inr vb 0 cpl
XRR inr inan 0 rect
* the main sink draws from a follower of the replica level
Eilm ilm 0 inan 0 1
Em vmp 0 inan 0 1
Vm vms vmp 0
RM vms inap 1meg
XHM inap 0 cap_cmim w=19u l=19u
Vvr vrs 0 0.03
Rvr vrs vr 20k
XA avdda 0 inap inan vr fb vd pb ota
XF vd fb 0 fb
Vth vths 0 0.25
Rth vths vth 50k
Vclk clk 0 0
XC avdd 0 vd vth clk pb flag cmp
Bphit phit 0 V = 8.617333e-5*(temper + 273.15)
.control
op
let iota_ua = 1e6*i(via)
let g = v(vd)/v(fb)
let offset_mv = 1e3*(v(fb) - v(vr) - (v(inap) - v(inan)))
let need = 4*v(phit) + 0.05
set gq = "$&g"
set need = "$&need"
dc vm -0.03 0.06 0.001
let gd = deriv(v(vd))
let sdb = min(v(xa.sb) - v(xa.x1), v(xa.sb) - v(xa.x2))
meas dc s0 find gd at=0
meas dc s20 find gd at=0.02
meas dc s50 find gd at=0.05
meas dc sdbmin min sdb from=0 to=0.05
let e0 = 100*(s0/$gq - 1)
let e20 = 100*(s20/$gq - 1)
let e50 = 100*(s50/$gq - 1)
let gain_err_pct = e0
if abs(e20) > abs(gain_err_pct)
  let gain_err_pct = e20
end
if abs(e50) > abs(gain_err_pct)
  let gain_err_pct = e50
end
let headroom_mv = 1e3*(sdbmin - $need)
print gain_err_pct headroom_mv
print op1.offset_mv op1.iota_ua
.endc
.end

* core_gain: closed-loop gain of the gain stage on the core alone, VDA joined to VD.
* INM and INR sit 7 mV below VB (0.45 V) behind Rb, as the couplers hold them; INM carries
* the swept difference vm, so VO_M - VO_R follows it through the two rectifiers.
* Figure: gain_err_pct, the worst signed error of dVD/d(VO_M - VO_R) against VD/FB (the
* realized 1 + R2/R1) at dV = 0, 20 and 50 mV (VD about 0.15, 0.25, 0.40 V).
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
Vvb vbs 0 0.45
Vm vbm vbs 0
RBM vbm inm 668k
RBR vbs inr 668k
Vvr vrs 0 0.03
Rvr vrs vr 20k
XK avdd 0 inm inr ib vr vda vd pb core
Vj vda vd 0
* the comparator's input and preamplifier tail gate
CVD vd 0 20f
CPB pb 0 20f
.control
op
let g = v(vd)/v(xk.fb)
set gq = "$&g"
dc vm -0.03 0.06 0.001
let dv = v(xk.vom) - v(xk.vor)
let gd = deriv(v(vd))/deriv(dv)
meas dc s0 find gd at=0
meas dc s20 find gd at=0.02
meas dc s50 find gd at=0.05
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
print gain_err_pct
.endc
.end

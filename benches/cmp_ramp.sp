* cmp_ramp: the comparator with its real drivers under a slow ramp of the hold difference
* (design review R5): ota with fb drives VD, the ladder at code 16 gives VTH and VR, the
* bias block gives PB. The main hold node ramps from dV = 19.5 to 22.5 mV over 10 us (VD
* about 0.15 mV a clock) after 3 us at 19.5 mV; the replica sits at the quiet level. Both
* hold nodes are driven through 1 MOhm onto hold-sized cmim.
* CLK 10 MHz through 100 Ohm, 1 ns edges; FLAG loaded by 10 fF.
* Figure: err_mv, VD - VTH at the rising CLK edge that first raised FLAG (the comparator's
* offset with kickback, as its drivers see it, within two ramp steps of 0.15 mV: the
* preamplifier lags the ramp by some 60 ns).
* reltol=1e-4 and the trapezoidal rule: with gear, at the default tolerance and at 1e-4, the
* 0 C, 1.32 V end stopped with "timestep too small" on the bias input at a clock edge.
* Netlists: one block at a time, not the macro: the string and the comparator are the drawn
* cells' extractions, bias, ota and fb are simulated from their schematics
* 1 TOhm from every node to ground: the extracted string's rppd bodies are nodes held only
* through 1e15 Ohm, which slow a transient severalfold (as in benches/howrip_tb.py)
.option rshunt=1e12
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/fb.spice
.param vq=0.26
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
* the bias source's pin and wire
Cib ib 0 20f
XB avdd 0 ib ilm ilr pb bias
Vilm ilm 0 {vq}
Vilr ilr 0 {vq}
VM vms 0 PWL(0 {vq+0.0195} 3u {vq+0.0195} 13u {vq+0.0225})
RM vms inap 1meg
XHM inap 0 cap_cmim w=19u l=19u
VR0 vrs0 0 {vq}
RR vrs0 inan 1meg
XHR inan 0 cap_cmim w=19u l=19u
Vref vrefs 0 0.6
Rref vrefs vref 100
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
XL vref 0 t4 t3 t2 t1 t0 avdd vb vr vth ladder
XA avdd 0 inap inan vr fb vd pb ota
XF vd fb 0 fb
Vclk clks 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk clks clk 100
XC avdd 0 vd vth clk pb flag cmp
CLF flag 0 10f
Bhalf half 0 V = {vdd/2}
.save v(flag) v(vd) v(vth) v(half)
.option reltol=1e-4 method=trap
.control
tran 10n 13u 0 10n
meas tran tf when v(flag)=v(half) rise=1 from=1u
let tc = floor((tf - 0.5n)/100n)*100n + 0.5n
let dd = v(vd) - v(vth)
meas tran e find dd at=$&tc
let err_mv = 1e3*e
print err_mv
.endc
.end

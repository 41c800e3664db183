* cmp_pulse: FLAG pulses of the comparator with its real drivers (design review R10, R11)
* The transient keeps the macro benches' step and tolerance (10 ns, default reltol): the
* first cut's idle SR latch flipped at clock edges there, and not with finer steps.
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

* main hold node: VD 60 mV below VTH, a ramp through VTH at 0.12 mV a clock, 60 mV above,
* the ramp back, 60 mV below
VM vms 0 PWL(0 {vq+0.00845} 3u {vq+0.00845} 3.3u {vq+0.01925} 4u {vq+0.01925}
+ 9u {vq+0.02165} 9.3u {vq+0.03245} 12u {vq+0.03245} 12.3u {vq+0.02165} 13u {vq+0.02165}
+ 18u {vq+0.01925} 18.3u {vq+0.00845})
RM vms inap 1meg
XHM inap 0 cap_cmim w=19u l=19u
VR0 vrs0 0 {vq}
RR vrs0 inan 1meg
XHR inan 0 cap_cmim w=19u l=19u

* ladder at code 16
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

* FLAG into a logic input
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
XLD flagb flag avdd 0 sg13g2_inv_1
XWF flag 0 cparasitic c=10f

.save v(flag) v(clk)
.control
tran 10n 21u 0 10n
wrdata cmp_pulse.txt v(flag) v(clk)
.endc
.end

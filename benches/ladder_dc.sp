* ladder_dc: the threshold string alone at code 16, VREF 0.6 V
Vref vref 0 0.6
Vdd avdd 0 {vdd}
V4 trim4 0 {vdd}
V3 trim3 0 0
V2 trim2 0 0
V1 trim1 0 0
V0 trim0 0 0
XL vref 0 trim4 trim3 trim2 trim1 trim0 avdd vb vr vth ladder
.control
op
let ratio16 = v(vth)/v(vref)
let vr_ratio = v(vr)/v(vref)
let vb_ratio = v(vb)/v(vref)
print ratio16 vr_ratio vb_ratio
.endc
.end

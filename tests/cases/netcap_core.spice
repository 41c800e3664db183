* a small extracted netlist: known capacitances on vom and vor
.subckt other vom vor
C0 vom 0 1p
.ends other
.subckt core AVSS vom vor VD
X0 vom vom vor AVSS sg13_lv_pmos w=1u l=1u
Cw0 vom AVSS 2e-14
Cw1 vom vor 5f
Cw2 vor AVSS 1.2e-14
Cw3 VD AVSS 3e-15
.ends core

* a netlist with the core and no macro (a short made-up piece)
.subckt core AVDD AVSS INM INR IBIAS VR VDA VD PB
C0 xa_sa AVSS 1e-15
.ends

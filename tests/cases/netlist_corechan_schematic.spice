* the drawn leaf's schematic beside its blocks' (a short made-up piece)
.subckt core AVDD AVSS INM INR IBIAS VR VDA VD PB
.ends core
.subckt corechan AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VDA VD
XK AVDD AVSS INM INR IBIAS VR VDA VD PB core
.ends corechan

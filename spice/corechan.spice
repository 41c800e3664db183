* corechan: the core rail's channel, a drawn leaf of howrip (layout/howrip.py)
.subckt corechan AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VDA VD

* couplers, main and replica
XCM SENSE INM VB AVSS cpl
XCR AVSS INR VB AVSS cpl

* rectifiers, bias, gain stage and divider
XK AVDD AVSS INM INR IBIAS VR VDA VD PB core

* threshold string and comparator
XL VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH ladder
XC AVDD AVSS VD VTH CLK PB FLAG cmp
.ends corechan

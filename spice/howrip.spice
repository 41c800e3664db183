* howrip: supply-ripple detector macro
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG

* couplers, main and replica
XCM SENSE INM VB AVSS cpl
XCR AVSS INR VB AVSS cpl

* drawn core: VDA and VD are joined here
XK AVDD AVSS INM INR IBIAS VR VD VD PB core

* threshold string and comparator
XL VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH ladder
XC AVDD AVSS VD VTH CLK PB FLAG cmp

* estimated wire loads between blocks, about 150 um each, and 60 um from each coupler to the core
XW5 INM AVSS cparasitic c=6f
XW6 INR AVSS cparasitic c=6f
XW1 VD AVSS cparasitic c=15f
XW2 VTH AVSS cparasitic c=15f
XW3 VB AVSS cparasitic c=15f
XW4 VR AVSS cparasitic c=10f
.ends howrip

* macro: the drawn leaf of the supply-ripple detector (layout/howrip.py, cell macro)
*
* Ports: supplies AVDD, AVSS; SENSE (the rail watched, into the main coupler); IBIAS (1 uA
* into the pin) and VREF (0.6 V) on the bottom edge; CLK, TRIM4..0 and FLAG on the right edge;
* VDA (the gain stage's Miller node) and VD (the divider's top and the comparator's input)
* on the bottom edge. The delivered cell howrip (spice/howrip.spice) joins VDA and VD; the
* stability bench opens the loop between them.
*
* Signal path: SENSE -> main coupler -> INM -> core (rectifiers, gain stage) -> VD ->
* comparator against VTH from the threshold string -> FLAG. The replica coupler sits on AVSS
* and feeds INR, so the core subtracts the quiet rectifier's level.
.subckt macro AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VDA VD

* couplers, main and replica, mirrored about the axis between them
XCM SENSE INM VB AVSS cpl
XCR AVSS INR VB AVSS cpl

* the drawn core: rectifiers, bias, gain stage and divider
XK AVDD AVSS INM INR IBIAS VR VDA VD PB core

* threshold string and comparator, next to the digital pins
XL VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH ladder
XC AVDD AVSS VD VTH CLK PB FLAG cmp
.ends macro

* iochan: the I/O rail's channel, a drawn leaf of howrip (layout/howrip.py); corechan with
* the dividing coupler
.subckt iochan AVDD AVSS SENSEIO IBIASIO VREF CLK TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO
+ VDA VD

* couplers, main and replica
XCM SENSEIO INM VB AVSS cpl_io
XCR AVSS INR VB AVSS cpl_io

* rectifiers, bias, gain stage and divider
XK AVDD AVSS INM INR IBIASIO VR VDA VD PB core

* threshold string and comparator
XL VREF AVSS TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 AVDD VB VR VTH ladder
XC AVDD AVSS VD VTH CLK PB FLAGIO cmp
.ends iochan

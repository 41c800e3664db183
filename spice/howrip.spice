* howrip: supply-ripple detector macro, the delivered cell (layout/howrip.py, cell howrip)
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ SENSEIO IBIASIO TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO

* each leaf's VDA and VD joined by one strap along the bottom edge
XC AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VD VD corechan
XI AVDD AVSS SENSEIO IBIASIO VREF CLK TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO VDIO VDIO
+ iochan
.ends howrip

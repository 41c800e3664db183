* howrip: supply-ripple detector macro, the delivered cell (layout/howrip.py, cell howrip)
*
* The drawn leaf macro with its VDA and VD joined by one strap along the bottom edge.
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG
XM AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VD VD macro
.ends howrip

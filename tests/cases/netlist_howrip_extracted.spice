* the delivered cell as signoff writes its extraction (a short made-up piece)
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG
C0 xm_xk_vom AVSS 1e-15
.ends

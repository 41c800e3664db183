* the delivered cell as signoff writes its extraction (a short made-up piece)
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG
+ SENSEIO IBIASIO TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO
C0 xc_xk_vom AVSS 1e-15
C1 xi_xk_vom AVSS 1e-15
.ends

* the I/O leaf as signoff writes its extraction: flat, x1/n named x1_n (a short made-up piece)
.subckt iochan AVDD AVSS SENSEIO IBIASIO VREF CLK TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO
+ VDA VD
C0 xk_vom AVSS 1e-15
C1 xk_xa_sa VD 3e-16
C2 VD VDA 1e-16
.ends

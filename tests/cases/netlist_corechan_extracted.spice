* the drawn leaf as signoff writes its extraction: flat, x1/n named x1_n (a short made-up piece)
.subckt corechan AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VDA VD
C0 xk_vom AVSS 1e-15
C1 xk_xa_sa VD 2e-16
C2 VD VDA 1e-16
.ends

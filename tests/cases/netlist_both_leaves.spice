* both leaves and no delivered cell (a short made-up piece)
.subckt corechan AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG VDA VD
.ends corechan
.subckt iochan AVDD AVSS SENSEIO IBIASIO VREF CLK TRIMIO4 TRIMIO3 TRIMIO2 TRIMIO1 TRIMIO0 FLAGIO
+ VDA VD
.ends iochan

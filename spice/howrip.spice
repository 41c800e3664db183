* howrip: supply-ripple detector macro (IHP SG13G2).
* FLAG rises when the peak AC ripple on SENSE (the 1.2 V core rail) passes the trip amplitude
* set by TRIM4..0 (about 50 mV peak once trimmed). AVDD 1.08 to 1.32 V, 0 to 85 C.
* Inputs from outside: IBIAS 1 uA into the pin, VREF 0.6 V, CLK 10 MHz AVDD-level.
*   SENSE -> cpl (main) -> INM -> rect -> VOM \
*   AVSS  -> cpl (rep.) -> INR -> rect -> VOR  > core: VD = G*(VR + VOM - VOR)
*   VREF  -> ladder: VB (0.45 V), VR (30 mV), VTH(TRIM)      cmp: FLAG = VD > VTH
.subckt howrip AVDD AVSS SENSE IBIAS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FLAG
XCM SENSE INM VB AVSS cpl
XCR AVSS INR VB AVSS cpl
XK AVDD AVSS INM INR IBIAS VR VD VD PB core
XL VREF AVSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AVDD VB VR VTH ladder
XC AVDD AVSS VD VTH CLK PB FLAG cmp
* estimated wire loads of the nets between blocks (about 150 um each, schematic estimate)
XW1 VD AVSS cparasitic c=15f
XW2 VTH AVSS cparasitic c=15f
XW3 VB AVSS cparasitic c=15f
XW4 VR AVSS cparasitic c=10f
.ends howrip

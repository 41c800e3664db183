* core: the matched heart of howrip, to be drawn as one common-centroid block:
* main and replica rectifiers, the bias mirror with its two IL sinks, and the
* difference-gain stage (ota with its rppd feedback fb).
*   VD = G*(VR + VO_M - VO_R), G = 1 + R2/R1 = 5 (fb)
* INM, INR: the coupled main and replica rectifier inputs (from cpl, biased at VB).
.subckt core AVDD AVSS INM INR IBIAS VR VD
XRM INM VOM AVSS rect
XRR INR VOR AVSS rect
XB AVDD AVSS IBIAS VOM VOR PB bias
XA AVDD AVSS VOM VOR VR FB VD PB ota
XF VD FB AVSS fb
.ends core

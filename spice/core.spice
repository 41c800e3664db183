* core: rectifiers, bias mirror and gain stage, drawn as one matched block
.subckt core AVDD AVSS INM INR IBIAS VR VDA VD PB

* rectifiers, main and replica
XRM INM VOM AVSS rect
XRR INR VOR AVSS rect

* bias mirror and the two IL sinks
XB AVDD AVSS IBIAS VOM VOR PB bias

* gain stage
* the amplifier's output VDA and the feedback top VD are separate ports so that the
* stability bench can break the loop between them; howrip joins them
XA AVDD AVSS VOM VOR VR FB VDA PB ota
XF VD FB AVSS fb

.ends core

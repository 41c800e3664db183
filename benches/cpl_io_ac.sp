* cpl_io_ac: the I/O coupler's division at 1 MHz and 50 MHz, loaded by its rectifier
.include $ROOT/spice/rect.spice
.include $ROOT/spice/bias.spice
Vdd avdd 0 {vdd}
Ib 0 ib 1u
Rib ib 0 100meg
XB avdd 0 ib vom vor pb bias

* vb as the string gives it
Vvb vbs 0 0.45
Rvb vbs vb 30k
XCVB vb 0 cap_cmim w=32u l=32u

* main coupler driven from the I/O rail through 50 Ohm, replica beside it
Vs sios 0 dc {vio} ac 1
Rs sios sio 50
XCM sio inm vb 0 cpl_io
XRM inm vom 0 rect
XCR 0 inr vb 0 cpl_io
XRR inr vor 0 rect
.save v(inm) v(sios)

.control
op
ac dec 50 100k 100meg
let k = mag(v(inm)) / mag(v(sios))
let k_1m = 0
let k_50m = 0
meas ac k_1m find k at=1meg
meas ac k_50m find k at=50meg

* a failed measure keeps the zero set above, and then nothing is printed
if k_1m > 0
  if k_50m > 0
    let ratio_err_pct = (k_1m / (4 / 11) - 1) * 100
    let coupling_db = 20 * log10(k_50m / k_1m)
    print k_1m ratio_err_pct coupling_db
  end
end
.endc
.end

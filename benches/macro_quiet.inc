* macro_quiet: the drive of the macro's small-signal benches (benches/macro_ac.sp,
* benches/stab.py): AVDD from an ideal source, 1 uA into IBIAS with 100 MOhm beside it,
* VREF 0.6 V, the clock at rest (low) and the trim pins at code 16
Vdd avdd 0 {vdd}
Ib 0 ibias 1u
Rib ibias 0 100meg
Vref vref 0 0.6
Vclk clk 0 0
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

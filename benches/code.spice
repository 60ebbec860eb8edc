* static trim code through 500 Ohm; the deck sets t0, t1, t2 (the code's bits)
Vt0 t0_src 0 {t0*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt2 t2_src 0 {t2*vdd}
Rt0 t0_src trim0 500
Rt1 t1_src trim1 500
Rt2 t2_src trim2 500

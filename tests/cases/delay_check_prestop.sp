* Prelix delay check: pre-stop unit, GT rising after PRE at a11b10
* ------------------------------------------------------------------------------
* delay_check_prestop.sp     Second measurement of the pre_a11b10_gt arc
* ------------------------------------------------------------------------------
* Drawn up apart from the delay bench, on the whole unit rather than the GT
* cell, so the complements come from the unit's own inverters. A = 11 and
* B = 10 are held from the start and EQIN is tied to PRE. The PRE ramp is
* 50 ps from 20% to 80% and each output carries 10 fF.

.include ../../cells/prelix__prestop2_1.spice

Vpwr   pwr   0 {vdd}
Vpre   pre   0 PWL(0 0 0.5n 0 0.583333n {vdd})

Xunit  pwr pwr 0 pwr pre eqout gt lt pre 0 0 pwr pwr prelix__prestop2_1
Cgt    gt    0 10f
Clt    lt    0 10f
Ceqout eqout 0 10f

.tran 1p 1.5n 0 1p

.meas tran check_pre_a11b10_gt trig v(pre) val={vdd/2} rise=1 targ v(gt) val={vdd/2} rise=1

.end

* Prelix late-data test: A1 rises while the pre-stop unit evaluates
* ------------------------------------------------------------------------------
* late_data.sp     Late data on the pre-stop unit, GT beside a high EQOUT
* ------------------------------------------------------------------------------
* A = 01 and B = 01 are set during precharge and EQIN is tied to PRE, so
* EQOUT rises once PRE does. A1 rises 3 ns after PRE, while PRE is still
* high, and GT then rises beside EQOUT, whose node only the next precharge
* restores. The unit needs its data held until PRE falls.

.include ../../cells/prelix__prestop2_1.spice
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 50 ps ramps from 20% to 80%. PRE is high for 5 ns and A1 rises 3 ns
* after it, both times taken at half the supply.
Vpwr     pwr     0 {vdd}
Vpre     pre     0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Va1      a1      0 PULSE(0 {vdd} 3.2n 83.333p 83.333p 20n 40n)

Xunit    pwr a1 pwr 0 pre eqout gt lt pre 0 0 pwr pwr prelix__prestop2_1
Ceqout   eqout   0 10f
Cgt      gt      0 10f
Clt      lt      0 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 1p 6n 0 2p
let half = supply / 2
let high = 0.9 * supply

* outputs before A1 moves
meas tran eqout_rise trig v(pre) val=$&half rise=1 targ v(eqout) val=$&high rise=1
meas tran gt_early find v(gt) at=3.2n
meas tran lt_early find v(lt) at=3.2n

* GT after A1 rises, and EQOUT at that moment
meas tran gt_rise trig v(a1) val=$&half rise=1 targ v(gt) val=$&high rise=1
meas tran gt_high when v(gt)=$&high rise=1
meas tran eqout_at_gt find v(eqout) at=$&gt_high
meas tran lt_peak max v(lt) from=3.2n to=5.2n

let late_data_eqout_ps         = 1e12 * eqout_rise
let late_data_gt_ps            = 1e12 * gt_rise
let late_data_gt_early_frac    = gt_early / supply
let late_data_lt_early_frac    = lt_early / supply
let late_data_eqout_at_gt_frac = eqout_at_gt / supply
let late_data_lt_peak_frac     = lt_peak / supply
print late_data_eqout_ps late_data_gt_ps late_data_gt_early_frac late_data_lt_early_frac
print late_data_eqout_at_gt_frac late_data_lt_peak_frac
.endc

.end

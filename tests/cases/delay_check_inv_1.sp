* Prelix delay check: inv_1 and the kit's inv_1 by plain measure cards
* ------------------------------------------------------------------------------
* delay_check_inv_1.sp     Second measurement of the inv_1 delay figures
* ------------------------------------------------------------------------------
* Drawn up apart from the delay bench, with piecewise-linear inputs, other
* edge times and .meas cards, so that the bench's inv_1 figures can be
* compared with it. The input ramp is 50 ps from 20% to 80% and each output
* carries 10 fF.

Vpwr_ours  pwr_ours  0 {vdd}
Vin_ours   in_ours   0 PWL(0 0 0.5n 0 0.583333n {vdd} 3n {vdd} 3.083333n 0)
Xours      in_ours 0 0 pwr_ours pwr_ours out_ours prelix__inv_1
Cload_ours out_ours  0 10f

Vpwr_kit   pwr_kit   0 {vdd}
Vin_kit    in_kit    0 PWL(0 0 0.5n 0 0.583333n {vdd} 3n {vdd} 3.083333n 0)
Xkit       in_kit 0 0 pwr_kit pwr_kit out_kit sky130_fd_sc_hd__inv_1
Cload_kit  out_kit   0 10f

.tran 1p 5n 0 1p

.meas tran check_inv_1_fall     trig v(in_ours) val={vdd/2} rise=1 targ v(out_ours) val={vdd/2} fall=1
.meas tran check_inv_1_rise     trig v(in_ours) val={vdd/2} fall=1 targ v(out_ours) val={vdd/2} rise=1
.meas tran check_inv_1_kit_fall trig v(in_kit)  val={vdd/2} rise=1 targ v(out_kit)  val={vdd/2} fall=1
.meas tran check_inv_1_kit_rise trig v(in_kit)  val={vdd/2} fall=1 targ v(out_kit)  val={vdd/2} rise=1

.end

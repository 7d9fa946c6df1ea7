* Prelix tie bench: conb_1 levels under load
* ------------------------------------------------------------------------------
* tie.sp     Tie-cell output levels under a 10 uA load
* ------------------------------------------------------------------------------
* HI is loaded by a 10 uA sink to ground and LO by a 10 uA source from the
* supply. The kit's conb_1 is loaded the same way for comparison. No node is
* set before the operating point, so a cell with more than one would show it.

.csparam supply={vdd}

* ------------------------------------------------------------------------------
* conb_1
* ------------------------------------------------------------------------------

Vpwr_conb_1      pwr_conb_1     0 {vdd}
Xconb_1          hi_conb_1 lo_conb_1 0 0 pwr_conb_1 pwr_conb_1 prelix__conb_1
Ihi_conb_1       hi_conb_1      0 10u
Ilo_conb_1       pwr_conb_1     lo_conb_1 10u

* ------------------------------------------------------------------------------
* Kit conb_1
* ------------------------------------------------------------------------------

Vpwr_conb_1_kit  pwr_conb_1_kit 0 {vdd}
Xconb_1_kit      0 0 pwr_conb_1_kit pwr_conb_1_kit hi_conb_1_kit lo_conb_1_kit
+                sky130_fd_sc_hd__conb_1
Ihi_conb_1_kit   hi_conb_1_kit  0 10u
Ilo_conb_1_kit   pwr_conb_1_kit lo_conb_1_kit 10u

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
op
let conb_1_high_frac     = v(hi_conb_1) / supply
let conb_1_low_frac      = v(lo_conb_1) / supply
let conb_1_kit_high_frac = v(hi_conb_1_kit) / supply
let conb_1_kit_low_frac  = v(lo_conb_1_kit) / supply
print conb_1_high_frac conb_1_low_frac
print conb_1_kit_high_frac conb_1_kit_low_frac
.endc

.end

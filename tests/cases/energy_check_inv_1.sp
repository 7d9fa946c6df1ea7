* Prelix energy check: one whole cycle of inv_1 and the kit's inv_1
* ------------------------------------------------------------------------------
* energy_check_inv_1.sp     Second measurement of inv_1 energy per cycle
* ------------------------------------------------------------------------------
* Drawn up apart from the internal and driven benches. Each cell is fed by
* a piecewise-linear input with its own source, 50 ps from 20% to 80%,
* rising at 0.5 ns and falling at 5.5 ns, with 10 fF on the output. The
* supply charge is taken over the whole cycle in one integral, and the
* input charge from the input source over its rising half. Leakage is not
* taken out; over 10.5 ns it is below 0.01 fJ at both corners.

.param cload=10f
.csparam cload={cload}
.csparam supply={vdd}

Vpwr_ours  pwr_ours  0 {vdd}
Vin_ours   in_ours   0 PWL(0 0 0.5n 0 0.583333n {vdd} 5.5n {vdd} 5.583333n 0)
Xours      in_ours 0 0 pwr_ours pwr_ours out_ours prelix__inv_1
Cload_ours out_ours  0 {cload}

Vpwr_kit   pwr_kit   0 {vdd}
Vin_kit    in_kit    0 PWL(0 0 0.5n 0 0.583333n {vdd} 5.5n {vdd} 5.583333n 0)
Xkit       in_kit 0 0 pwr_kit pwr_kit out_kit sky130_fd_sc_hd__inv_1
Cload_kit  out_kit   0 {cload}

.control
tran 1p 10.5n 0 1p
meas tran q_supply_ours integ i(Vpwr_ours) from=0 to=10.5n
meas tran q_supply_kit  integ i(Vpwr_kit)  from=0 to=10.5n
meas tran q_in_ours     integ i(Vin_ours)  from=0 to=5.5n
meas tran q_in_kit      integ i(Vin_kit)   from=0 to=5.5n

* source currents flow into the positive node, so charge drawn is negative
let check_inv_1_cycle_fj     = 1e15 * supply * (-q_supply_ours - cload * supply - q_in_ours)
let check_inv_1_kit_cycle_fj = 1e15 * supply * (-q_supply_kit - cload * supply - q_in_kit)
print check_inv_1_cycle_fj check_inv_1_kit_cycle_fj
.endc

.end

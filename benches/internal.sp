* Prelix internal-energy bench: each cell and its kit twin
* ------------------------------------------------------------------------------
* internal.sp     Internal energy per output edge against the kit twins
* ------------------------------------------------------------------------------
* One fixture per cell on input A, each with its own supply source feeding
* VPWR and VPB. Side inputs sit at the non-controlling level. The input ramp
* is 83.333 ps from rail to rail, or 50 ps from 20% to 80%. It rises at 0.2 ns
* and falls at 5.2 ns, and each edge window is the 5 ns that follow.

.param cload=10f
.csparam cload={cload}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* inv_1
* ------------------------------------------------------------------------------

Vpwr_inv_1          pwr_inv_1          0 {vdd}
Vin_inv_1           in_inv_1           0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xinv_1              in_inv_1 0 0 pwr_inv_1 pwr_inv_1 out_inv_1 prelix__inv_1
Cload_inv_1         out_inv_1          0 {cload}

Vpwr_inv_1_kit      pwr_inv_1_kit      0 {vdd}
Vin_inv_1_kit       in_inv_1_kit       0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xinv_1_kit          in_inv_1_kit 0 0 pwr_inv_1_kit pwr_inv_1_kit out_inv_1_kit
+                   sky130_fd_sc_hd__inv_1
Cload_inv_1_kit     out_inv_1_kit      0 {cload}

* ------------------------------------------------------------------------------
* inv_2
* ------------------------------------------------------------------------------

Vpwr_inv_2          pwr_inv_2          0 {vdd}
Vin_inv_2           in_inv_2           0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xinv_2              in_inv_2 0 0 pwr_inv_2 pwr_inv_2 out_inv_2 prelix__inv_2
Cload_inv_2         out_inv_2          0 {cload}

Vpwr_inv_2_kit      pwr_inv_2_kit      0 {vdd}
Vin_inv_2_kit       in_inv_2_kit       0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xinv_2_kit          in_inv_2_kit 0 0 pwr_inv_2_kit pwr_inv_2_kit out_inv_2_kit
+                   sky130_fd_sc_hd__inv_2
Cload_inv_2_kit     out_inv_2_kit      0 {cload}

* ------------------------------------------------------------------------------
* buf_2
* ------------------------------------------------------------------------------

Vpwr_buf_2          pwr_buf_2          0 {vdd}
Vin_buf_2           in_buf_2           0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xbuf_2              in_buf_2 0 0 pwr_buf_2 pwr_buf_2 out_buf_2 prelix__buf_2
Cload_buf_2         out_buf_2          0 {cload}

Vpwr_buf_2_kit      pwr_buf_2_kit      0 {vdd}
Vin_buf_2_kit       in_buf_2_kit       0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xbuf_2_kit          in_buf_2_kit 0 0 pwr_buf_2_kit pwr_buf_2_kit out_buf_2_kit
+                   sky130_fd_sc_hd__buf_2
Cload_buf_2_kit     out_buf_2_kit      0 {cload}

* ------------------------------------------------------------------------------
* nand2_1
* ------------------------------------------------------------------------------

Vpwr_nand2_1        pwr_nand2_1        0 {vdd}
Vin_nand2_1         in_nand2_1         0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnand2_1            in_nand2_1 pwr_nand2_1 0 0 pwr_nand2_1 pwr_nand2_1
+                   out_nand2_1 prelix__nand2_1
Cload_nand2_1       out_nand2_1        0 {cload}

Vpwr_nand2_1_kit    pwr_nand2_1_kit    0 {vdd}
Vin_nand2_1_kit     in_nand2_1_kit     0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnand2_1_kit        in_nand2_1_kit pwr_nand2_1_kit 0 0 pwr_nand2_1_kit
+                   pwr_nand2_1_kit out_nand2_1_kit sky130_fd_sc_hd__nand2_1
Cload_nand2_1_kit   out_nand2_1_kit    0 {cload}

* ------------------------------------------------------------------------------
* nor2_1
* ------------------------------------------------------------------------------

Vpwr_nor2_1         pwr_nor2_1         0 {vdd}
Vin_nor2_1          in_nor2_1          0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnor2_1             in_nor2_1 0 0 0 pwr_nor2_1 pwr_nor2_1 out_nor2_1
+                   prelix__nor2_1
Cload_nor2_1        out_nor2_1         0 {cload}

Vpwr_nor2_1_kit     pwr_nor2_1_kit     0 {vdd}
Vin_nor2_1_kit      in_nor2_1_kit      0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnor2_1_kit         in_nor2_1_kit 0 0 0 pwr_nor2_1_kit pwr_nor2_1_kit
+                   out_nor2_1_kit sky130_fd_sc_hd__nor2_1
Cload_nor2_1_kit    out_nor2_1_kit     0 {cload}

* ------------------------------------------------------------------------------
* nor3_1
* ------------------------------------------------------------------------------

Vpwr_nor3_1         pwr_nor3_1         0 {vdd}
Vin_nor3_1          in_nor3_1          0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnor3_1             in_nor3_1 0 0 0 0 pwr_nor3_1 pwr_nor3_1 out_nor3_1
+                   prelix__nor3_1
Cload_nor3_1        out_nor3_1         0 {cload}

Vpwr_nor3_1_kit     pwr_nor3_1_kit     0 {vdd}
Vin_nor3_1_kit      in_nor3_1_kit      0 DC 0 PULSE(0 {vdd} 200p 83.333p 83.333p 4.917n 20n)
Xnor3_1_kit         in_nor3_1_kit 0 0 0 0 pwr_nor3_1_kit pwr_nor3_1_kit
+                   out_nor3_1_kit sky130_fd_sc_hd__nor3_1
Cload_nor3_1_kit    out_nor3_1_kit     0 {cload}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Supply currents are negative while a source delivers charge. Leakage is
* taken from an operating point of each input state, not from the end of a
* window, because the internal nodes of a series stack still settle there.
* A failed measurement leaves no vector, so nothing that rests on it prints.

.control
tran 1p 10.2n 0 2p
let window = 5e-9
let cv2    = cload * supply * supply

* charge over each edge window
meas tran q_inv_1_fall        integ i(Vpwr_inv_1)          from=0.2n to=5.2n
meas tran q_inv_1_rise        integ i(Vpwr_inv_1)          from=5.2n to=10.2n
meas tran q_inv_1_kit_fall    integ i(Vpwr_inv_1_kit)      from=0.2n to=5.2n
meas tran q_inv_1_kit_rise    integ i(Vpwr_inv_1_kit)      from=5.2n to=10.2n
meas tran q_inv_2_fall        integ i(Vpwr_inv_2)          from=0.2n to=5.2n
meas tran q_inv_2_rise        integ i(Vpwr_inv_2)          from=5.2n to=10.2n
meas tran q_inv_2_kit_fall    integ i(Vpwr_inv_2_kit)      from=0.2n to=5.2n
meas tran q_inv_2_kit_rise    integ i(Vpwr_inv_2_kit)      from=5.2n to=10.2n
meas tran q_buf_2_rise        integ i(Vpwr_buf_2)          from=0.2n to=5.2n
meas tran q_buf_2_fall        integ i(Vpwr_buf_2)          from=5.2n to=10.2n
meas tran q_buf_2_kit_rise    integ i(Vpwr_buf_2_kit)      from=0.2n to=5.2n
meas tran q_buf_2_kit_fall    integ i(Vpwr_buf_2_kit)      from=5.2n to=10.2n
meas tran q_nand2_1_fall      integ i(Vpwr_nand2_1)        from=0.2n to=5.2n
meas tran q_nand2_1_rise      integ i(Vpwr_nand2_1)        from=5.2n to=10.2n
meas tran q_nand2_1_kit_fall  integ i(Vpwr_nand2_1_kit)    from=0.2n to=5.2n
meas tran q_nand2_1_kit_rise  integ i(Vpwr_nand2_1_kit)    from=5.2n to=10.2n
meas tran q_nor2_1_fall       integ i(Vpwr_nor2_1)         from=0.2n to=5.2n
meas tran q_nor2_1_rise       integ i(Vpwr_nor2_1)         from=5.2n to=10.2n
meas tran q_nor2_1_kit_fall   integ i(Vpwr_nor2_1_kit)     from=0.2n to=5.2n
meas tran q_nor2_1_kit_rise   integ i(Vpwr_nor2_1_kit)     from=5.2n to=10.2n
meas tran q_nor3_1_fall       integ i(Vpwr_nor3_1)         from=0.2n to=5.2n
meas tran q_nor3_1_rise       integ i(Vpwr_nor3_1)         from=5.2n to=10.2n
meas tran q_nor3_1_kit_fall   integ i(Vpwr_nor3_1_kit)     from=0.2n to=5.2n
meas tran q_nor3_1_kit_rise   integ i(Vpwr_nor3_1_kit)     from=5.2n to=10.2n

* leakage current with every input A low (op1), then high (op2)
op
alter vin_inv_1        dc = $&supply
alter vin_inv_1_kit    dc = $&supply
alter vin_inv_2        dc = $&supply
alter vin_inv_2_kit    dc = $&supply
alter vin_buf_2        dc = $&supply
alter vin_buf_2_kit    dc = $&supply
alter vin_nand2_1      dc = $&supply
alter vin_nand2_1_kit  dc = $&supply
alter vin_nor2_1       dc = $&supply
alter vin_nor2_1_kit   dc = $&supply
alter vin_nor3_1       dc = $&supply
alter vin_nor3_1_kit   dc = $&supply
op
setplot tran1

* energy drawn from the supply over each window, in fJ
let inv_1_rise_supply_fj       = -1e15 * supply * q_inv_1_rise
let inv_1_fall_supply_fj       = -1e15 * supply * q_inv_1_fall
let inv_1_kit_rise_supply_fj   = -1e15 * supply * q_inv_1_kit_rise
let inv_1_kit_fall_supply_fj   = -1e15 * supply * q_inv_1_kit_fall
let inv_2_rise_supply_fj       = -1e15 * supply * q_inv_2_rise
let inv_2_fall_supply_fj       = -1e15 * supply * q_inv_2_fall
let inv_2_kit_rise_supply_fj   = -1e15 * supply * q_inv_2_kit_rise
let inv_2_kit_fall_supply_fj   = -1e15 * supply * q_inv_2_kit_fall
let buf_2_rise_supply_fj       = -1e15 * supply * q_buf_2_rise
let buf_2_fall_supply_fj       = -1e15 * supply * q_buf_2_fall
let buf_2_kit_rise_supply_fj   = -1e15 * supply * q_buf_2_kit_rise
let buf_2_kit_fall_supply_fj   = -1e15 * supply * q_buf_2_kit_fall
let nand2_1_rise_supply_fj     = -1e15 * supply * q_nand2_1_rise
let nand2_1_fall_supply_fj     = -1e15 * supply * q_nand2_1_fall
let nand2_1_kit_rise_supply_fj = -1e15 * supply * q_nand2_1_kit_rise
let nand2_1_kit_fall_supply_fj = -1e15 * supply * q_nand2_1_kit_fall
let nor2_1_rise_supply_fj      = -1e15 * supply * q_nor2_1_rise
let nor2_1_fall_supply_fj      = -1e15 * supply * q_nor2_1_fall
let nor2_1_kit_rise_supply_fj  = -1e15 * supply * q_nor2_1_kit_rise
let nor2_1_kit_fall_supply_fj  = -1e15 * supply * q_nor2_1_kit_fall
let nor3_1_rise_supply_fj      = -1e15 * supply * q_nor3_1_rise
let nor3_1_fall_supply_fj      = -1e15 * supply * q_nor3_1_fall
let nor3_1_kit_rise_supply_fj  = -1e15 * supply * q_nor3_1_kit_rise
let nor3_1_kit_fall_supply_fj  = -1e15 * supply * q_nor3_1_kit_fall

* internal energy: less the leakage of the state the edge ends in, and
* less the load's CV2 on a rising output
let inv_1_rise_fj       = inv_1_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_inv_1) - cv2)
let inv_1_fall_fj       = inv_1_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_inv_1))
let inv_1_kit_rise_fj   = inv_1_kit_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_inv_1_kit) - cv2)
let inv_1_kit_fall_fj   = inv_1_kit_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_inv_1_kit))
let inv_2_rise_fj       = inv_2_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_inv_2) - cv2)
let inv_2_fall_fj       = inv_2_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_inv_2))
let inv_2_kit_rise_fj   = inv_2_kit_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_inv_2_kit) - cv2)
let inv_2_kit_fall_fj   = inv_2_kit_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_inv_2_kit))
let buf_2_rise_fj       = buf_2_rise_supply_fj + 1e15 * (supply * window * op2.i(vpwr_buf_2) - cv2)
let buf_2_fall_fj       = buf_2_fall_supply_fj + 1e15 * (supply * window * op1.i(vpwr_buf_2))
let buf_2_kit_rise_fj   = buf_2_kit_rise_supply_fj + 1e15 * (supply * window * op2.i(vpwr_buf_2_kit) - cv2)
let buf_2_kit_fall_fj   = buf_2_kit_fall_supply_fj + 1e15 * (supply * window * op1.i(vpwr_buf_2_kit))
let nand2_1_rise_fj     = nand2_1_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nand2_1) - cv2)
let nand2_1_fall_fj     = nand2_1_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nand2_1))
let nand2_1_kit_rise_fj = nand2_1_kit_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nand2_1_kit) - cv2)
let nand2_1_kit_fall_fj = nand2_1_kit_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nand2_1_kit))
let nor2_1_rise_fj      = nor2_1_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nor2_1) - cv2)
let nor2_1_fall_fj      = nor2_1_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nor2_1))
let nor2_1_kit_rise_fj  = nor2_1_kit_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nor2_1_kit) - cv2)
let nor2_1_kit_fall_fj  = nor2_1_kit_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nor2_1_kit))
let nor3_1_rise_fj      = nor3_1_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nor3_1) - cv2)
let nor3_1_fall_fj      = nor3_1_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nor3_1))
let nor3_1_kit_rise_fj  = nor3_1_kit_rise_supply_fj + 1e15 * (supply * window * op1.i(vpwr_nor3_1_kit) - cv2)
let nor3_1_kit_fall_fj  = nor3_1_kit_fall_supply_fj + 1e15 * (supply * window * op2.i(vpwr_nor3_1_kit))

print inv_1_rise_fj inv_1_fall_fj inv_1_rise_supply_fj inv_1_fall_supply_fj
print inv_1_kit_rise_fj inv_1_kit_fall_fj inv_1_kit_rise_supply_fj inv_1_kit_fall_supply_fj
print inv_2_rise_fj inv_2_fall_fj inv_2_rise_supply_fj inv_2_fall_supply_fj
print inv_2_kit_rise_fj inv_2_kit_fall_fj inv_2_kit_rise_supply_fj inv_2_kit_fall_supply_fj
print buf_2_rise_fj buf_2_fall_fj buf_2_rise_supply_fj buf_2_fall_supply_fj
print buf_2_kit_rise_fj buf_2_kit_fall_fj buf_2_kit_rise_supply_fj buf_2_kit_fall_supply_fj
print nand2_1_rise_fj nand2_1_fall_fj nand2_1_rise_supply_fj nand2_1_fall_supply_fj
print nand2_1_kit_rise_fj nand2_1_kit_fall_fj nand2_1_kit_rise_supply_fj nand2_1_kit_fall_supply_fj
print nor2_1_rise_fj nor2_1_fall_fj nor2_1_rise_supply_fj nor2_1_fall_supply_fj
print nor2_1_kit_rise_fj nor2_1_kit_fall_fj nor2_1_kit_rise_supply_fj nor2_1_kit_fall_supply_fj
print nor3_1_rise_fj nor3_1_fall_fj nor3_1_rise_supply_fj nor3_1_fall_supply_fj
print nor3_1_kit_rise_fj nor3_1_kit_fall_fj nor3_1_kit_rise_supply_fj nor3_1_kit_fall_supply_fj
.endc

.end

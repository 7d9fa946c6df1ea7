* Prelix delay bench: worst arc and worst per-arc ratio against the kit twins
* ------------------------------------------------------------------------------
* delay.sp     Worst arc and per-arc delay against kit twins
* ------------------------------------------------------------------------------
* One fixture per input pin and cell, each with its own supply and input
* source. Side inputs sit at the non-controlling level: the fixture's own
* supply for nand2_1, ground for the nor cells. Every output carries 10 fF.
* The input ramp is 83.333 ps from rail to rail, so 50 ps from 20% to 80%.
* The input rises at 0.2 ns and falls at 2.2 ns.

.csparam supply={vdd}

* ------------------------------------------------------------------------------
* inv_1
* ------------------------------------------------------------------------------

Vpwr_inv_1_a      pwr_inv_1_a      0 {vdd}
Vin_inv_1_a       in_inv_1_a       0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xinv_1_a          in_inv_1_a 0 0 pwr_inv_1_a pwr_inv_1_a out_inv_1_a prelix__inv_1
Cload_inv_1_a     out_inv_1_a      0 10f

Vpwr_inv_1_kit_a  pwr_inv_1_kit_a  0 {vdd}
Vin_inv_1_kit_a   in_inv_1_kit_a   0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xinv_1_kit_a      in_inv_1_kit_a 0 0 pwr_inv_1_kit_a pwr_inv_1_kit_a out_inv_1_kit_a
+                 sky130_fd_sc_hd__inv_1
Cload_inv_1_kit_a out_inv_1_kit_a  0 10f

* ------------------------------------------------------------------------------
* inv_2
* ------------------------------------------------------------------------------

Vpwr_inv_2_a      pwr_inv_2_a      0 {vdd}
Vin_inv_2_a       in_inv_2_a       0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xinv_2_a          in_inv_2_a 0 0 pwr_inv_2_a pwr_inv_2_a out_inv_2_a prelix__inv_2
Cload_inv_2_a     out_inv_2_a      0 10f

Vpwr_inv_2_kit_a  pwr_inv_2_kit_a  0 {vdd}
Vin_inv_2_kit_a   in_inv_2_kit_a   0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xinv_2_kit_a      in_inv_2_kit_a 0 0 pwr_inv_2_kit_a pwr_inv_2_kit_a out_inv_2_kit_a
+                 sky130_fd_sc_hd__inv_2
Cload_inv_2_kit_a out_inv_2_kit_a  0 10f

* ------------------------------------------------------------------------------
* buf_2
* ------------------------------------------------------------------------------

Vpwr_buf_2_a      pwr_buf_2_a      0 {vdd}
Vin_buf_2_a       in_buf_2_a       0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xbuf_2_a          in_buf_2_a 0 0 pwr_buf_2_a pwr_buf_2_a out_buf_2_a prelix__buf_2
Cload_buf_2_a     out_buf_2_a      0 10f

Vpwr_buf_2_kit_a  pwr_buf_2_kit_a  0 {vdd}
Vin_buf_2_kit_a   in_buf_2_kit_a   0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xbuf_2_kit_a      in_buf_2_kit_a 0 0 pwr_buf_2_kit_a pwr_buf_2_kit_a out_buf_2_kit_a
+                 sky130_fd_sc_hd__buf_2
Cload_buf_2_kit_a out_buf_2_kit_a  0 10f

* ------------------------------------------------------------------------------
* nand2_1
* ------------------------------------------------------------------------------

Vpwr_nand2_1_a      pwr_nand2_1_a      0 {vdd}
Vin_nand2_1_a       in_nand2_1_a       0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnand2_1_a          in_nand2_1_a pwr_nand2_1_a 0 0 pwr_nand2_1_a pwr_nand2_1_a out_nand2_1_a
+                   prelix__nand2_1
Cload_nand2_1_a     out_nand2_1_a      0 10f

Vpwr_nand2_1_b      pwr_nand2_1_b      0 {vdd}
Vin_nand2_1_b       in_nand2_1_b       0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnand2_1_b          pwr_nand2_1_b in_nand2_1_b 0 0 pwr_nand2_1_b pwr_nand2_1_b out_nand2_1_b
+                   prelix__nand2_1
Cload_nand2_1_b     out_nand2_1_b      0 10f

Vpwr_nand2_1_kit_a  pwr_nand2_1_kit_a  0 {vdd}
Vin_nand2_1_kit_a   in_nand2_1_kit_a   0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnand2_1_kit_a      in_nand2_1_kit_a pwr_nand2_1_kit_a 0 0 pwr_nand2_1_kit_a pwr_nand2_1_kit_a
+                   out_nand2_1_kit_a sky130_fd_sc_hd__nand2_1
Cload_nand2_1_kit_a out_nand2_1_kit_a  0 10f

Vpwr_nand2_1_kit_b  pwr_nand2_1_kit_b  0 {vdd}
Vin_nand2_1_kit_b   in_nand2_1_kit_b   0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnand2_1_kit_b      pwr_nand2_1_kit_b in_nand2_1_kit_b 0 0 pwr_nand2_1_kit_b pwr_nand2_1_kit_b
+                   out_nand2_1_kit_b sky130_fd_sc_hd__nand2_1
Cload_nand2_1_kit_b out_nand2_1_kit_b  0 10f

* ------------------------------------------------------------------------------
* nor2_1
* ------------------------------------------------------------------------------

Vpwr_nor2_1_a       pwr_nor2_1_a       0 {vdd}
Vin_nor2_1_a        in_nor2_1_a        0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor2_1_a           in_nor2_1_a 0 0 0 pwr_nor2_1_a pwr_nor2_1_a out_nor2_1_a prelix__nor2_1
Cload_nor2_1_a      out_nor2_1_a       0 10f

Vpwr_nor2_1_b       pwr_nor2_1_b       0 {vdd}
Vin_nor2_1_b        in_nor2_1_b        0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor2_1_b           0 in_nor2_1_b 0 0 pwr_nor2_1_b pwr_nor2_1_b out_nor2_1_b prelix__nor2_1
Cload_nor2_1_b      out_nor2_1_b       0 10f

Vpwr_nor2_1_kit_a   pwr_nor2_1_kit_a   0 {vdd}
Vin_nor2_1_kit_a    in_nor2_1_kit_a    0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor2_1_kit_a       in_nor2_1_kit_a 0 0 0 pwr_nor2_1_kit_a pwr_nor2_1_kit_a out_nor2_1_kit_a
+                   sky130_fd_sc_hd__nor2_1
Cload_nor2_1_kit_a  out_nor2_1_kit_a   0 10f

Vpwr_nor2_1_kit_b   pwr_nor2_1_kit_b   0 {vdd}
Vin_nor2_1_kit_b    in_nor2_1_kit_b    0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor2_1_kit_b       0 in_nor2_1_kit_b 0 0 pwr_nor2_1_kit_b pwr_nor2_1_kit_b out_nor2_1_kit_b
+                   sky130_fd_sc_hd__nor2_1
Cload_nor2_1_kit_b  out_nor2_1_kit_b   0 10f

* ------------------------------------------------------------------------------
* nor3_1
* ------------------------------------------------------------------------------

Vpwr_nor3_1_a       pwr_nor3_1_a       0 {vdd}
Vin_nor3_1_a        in_nor3_1_a        0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_a           in_nor3_1_a 0 0 0 0 pwr_nor3_1_a pwr_nor3_1_a out_nor3_1_a prelix__nor3_1
Cload_nor3_1_a      out_nor3_1_a       0 10f

Vpwr_nor3_1_b       pwr_nor3_1_b       0 {vdd}
Vin_nor3_1_b        in_nor3_1_b        0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_b           0 in_nor3_1_b 0 0 0 pwr_nor3_1_b pwr_nor3_1_b out_nor3_1_b prelix__nor3_1
Cload_nor3_1_b      out_nor3_1_b       0 10f

Vpwr_nor3_1_c       pwr_nor3_1_c       0 {vdd}
Vin_nor3_1_c        in_nor3_1_c        0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_c           0 0 in_nor3_1_c 0 0 pwr_nor3_1_c pwr_nor3_1_c out_nor3_1_c prelix__nor3_1
Cload_nor3_1_c      out_nor3_1_c       0 10f

Vpwr_nor3_1_kit_a   pwr_nor3_1_kit_a   0 {vdd}
Vin_nor3_1_kit_a    in_nor3_1_kit_a    0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_kit_a       in_nor3_1_kit_a 0 0 0 0 pwr_nor3_1_kit_a pwr_nor3_1_kit_a out_nor3_1_kit_a
+                   sky130_fd_sc_hd__nor3_1
Cload_nor3_1_kit_a  out_nor3_1_kit_a   0 10f

Vpwr_nor3_1_kit_b   pwr_nor3_1_kit_b   0 {vdd}
Vin_nor3_1_kit_b    in_nor3_1_kit_b    0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_kit_b       0 in_nor3_1_kit_b 0 0 0 pwr_nor3_1_kit_b pwr_nor3_1_kit_b out_nor3_1_kit_b
+                   sky130_fd_sc_hd__nor3_1
Cload_nor3_1_kit_b  out_nor3_1_kit_b   0 10f

Vpwr_nor3_1_kit_c   pwr_nor3_1_kit_c   0 {vdd}
Vin_nor3_1_kit_c    in_nor3_1_kit_c    0 PULSE(0 {vdd} 200p 83.333p 83.333p 1.917n 10n)
Xnor3_1_kit_c       0 0 in_nor3_1_kit_c 0 0 pwr_nor3_1_kit_c pwr_nor3_1_kit_c out_nor3_1_kit_c
+                   sky130_fd_sc_hd__nor3_1
Cload_nor3_1_kit_c  out_nor3_1_kit_c   0 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each arc is measured with the meas command, not a .meas card, because only
* the command leaves a vector. A failed measurement leaves none, so the
* reduction below stops with an error and prints no figure.

.control
tran 1p 4.5n 0 2p
let half = supply / 2

* arcs, named by fixture and output edge
meas tran inv_1_a_fall       trig v(in_inv_1_a)       val=$&half rise=1 targ v(out_inv_1_a)       val=$&half fall=1
meas tran inv_1_a_rise       trig v(in_inv_1_a)       val=$&half fall=1 targ v(out_inv_1_a)       val=$&half rise=1
meas tran inv_1_kit_a_fall   trig v(in_inv_1_kit_a)   val=$&half rise=1 targ v(out_inv_1_kit_a)   val=$&half fall=1
meas tran inv_1_kit_a_rise   trig v(in_inv_1_kit_a)   val=$&half fall=1 targ v(out_inv_1_kit_a)   val=$&half rise=1

meas tran inv_2_a_fall       trig v(in_inv_2_a)       val=$&half rise=1 targ v(out_inv_2_a)       val=$&half fall=1
meas tran inv_2_a_rise       trig v(in_inv_2_a)       val=$&half fall=1 targ v(out_inv_2_a)       val=$&half rise=1
meas tran inv_2_kit_a_fall   trig v(in_inv_2_kit_a)   val=$&half rise=1 targ v(out_inv_2_kit_a)   val=$&half fall=1
meas tran inv_2_kit_a_rise   trig v(in_inv_2_kit_a)   val=$&half fall=1 targ v(out_inv_2_kit_a)   val=$&half rise=1

meas tran buf_2_a_rise       trig v(in_buf_2_a)       val=$&half rise=1 targ v(out_buf_2_a)       val=$&half rise=1
meas tran buf_2_a_fall       trig v(in_buf_2_a)       val=$&half fall=1 targ v(out_buf_2_a)       val=$&half fall=1
meas tran buf_2_kit_a_rise   trig v(in_buf_2_kit_a)   val=$&half rise=1 targ v(out_buf_2_kit_a)   val=$&half rise=1
meas tran buf_2_kit_a_fall   trig v(in_buf_2_kit_a)   val=$&half fall=1 targ v(out_buf_2_kit_a)   val=$&half fall=1

meas tran nand2_1_a_fall     trig v(in_nand2_1_a)     val=$&half rise=1 targ v(out_nand2_1_a)     val=$&half fall=1
meas tran nand2_1_a_rise     trig v(in_nand2_1_a)     val=$&half fall=1 targ v(out_nand2_1_a)     val=$&half rise=1
meas tran nand2_1_b_fall     trig v(in_nand2_1_b)     val=$&half rise=1 targ v(out_nand2_1_b)     val=$&half fall=1
meas tran nand2_1_b_rise     trig v(in_nand2_1_b)     val=$&half fall=1 targ v(out_nand2_1_b)     val=$&half rise=1
meas tran nand2_1_kit_a_fall trig v(in_nand2_1_kit_a) val=$&half rise=1 targ v(out_nand2_1_kit_a) val=$&half fall=1
meas tran nand2_1_kit_a_rise trig v(in_nand2_1_kit_a) val=$&half fall=1 targ v(out_nand2_1_kit_a) val=$&half rise=1
meas tran nand2_1_kit_b_fall trig v(in_nand2_1_kit_b) val=$&half rise=1 targ v(out_nand2_1_kit_b) val=$&half fall=1
meas tran nand2_1_kit_b_rise trig v(in_nand2_1_kit_b) val=$&half fall=1 targ v(out_nand2_1_kit_b) val=$&half rise=1

meas tran nor2_1_a_fall      trig v(in_nor2_1_a)      val=$&half rise=1 targ v(out_nor2_1_a)      val=$&half fall=1
meas tran nor2_1_a_rise      trig v(in_nor2_1_a)      val=$&half fall=1 targ v(out_nor2_1_a)      val=$&half rise=1
meas tran nor2_1_b_fall      trig v(in_nor2_1_b)      val=$&half rise=1 targ v(out_nor2_1_b)      val=$&half fall=1
meas tran nor2_1_b_rise      trig v(in_nor2_1_b)      val=$&half fall=1 targ v(out_nor2_1_b)      val=$&half rise=1
meas tran nor2_1_kit_a_fall  trig v(in_nor2_1_kit_a)  val=$&half rise=1 targ v(out_nor2_1_kit_a)  val=$&half fall=1
meas tran nor2_1_kit_a_rise  trig v(in_nor2_1_kit_a)  val=$&half fall=1 targ v(out_nor2_1_kit_a)  val=$&half rise=1
meas tran nor2_1_kit_b_fall  trig v(in_nor2_1_kit_b)  val=$&half rise=1 targ v(out_nor2_1_kit_b)  val=$&half fall=1
meas tran nor2_1_kit_b_rise  trig v(in_nor2_1_kit_b)  val=$&half fall=1 targ v(out_nor2_1_kit_b)  val=$&half rise=1

meas tran nor3_1_a_fall      trig v(in_nor3_1_a)      val=$&half rise=1 targ v(out_nor3_1_a)      val=$&half fall=1
meas tran nor3_1_a_rise      trig v(in_nor3_1_a)      val=$&half fall=1 targ v(out_nor3_1_a)      val=$&half rise=1
meas tran nor3_1_b_fall      trig v(in_nor3_1_b)      val=$&half rise=1 targ v(out_nor3_1_b)      val=$&half fall=1
meas tran nor3_1_b_rise      trig v(in_nor3_1_b)      val=$&half fall=1 targ v(out_nor3_1_b)      val=$&half rise=1
meas tran nor3_1_c_fall      trig v(in_nor3_1_c)      val=$&half rise=1 targ v(out_nor3_1_c)      val=$&half fall=1
meas tran nor3_1_c_rise      trig v(in_nor3_1_c)      val=$&half fall=1 targ v(out_nor3_1_c)      val=$&half rise=1
meas tran nor3_1_kit_a_fall  trig v(in_nor3_1_kit_a)  val=$&half rise=1 targ v(out_nor3_1_kit_a)  val=$&half fall=1
meas tran nor3_1_kit_a_rise  trig v(in_nor3_1_kit_a)  val=$&half fall=1 targ v(out_nor3_1_kit_a)  val=$&half rise=1
meas tran nor3_1_kit_b_fall  trig v(in_nor3_1_kit_b)  val=$&half rise=1 targ v(out_nor3_1_kit_b)  val=$&half fall=1
meas tran nor3_1_kit_b_rise  trig v(in_nor3_1_kit_b)  val=$&half fall=1 targ v(out_nor3_1_kit_b)  val=$&half rise=1
meas tran nor3_1_kit_c_fall  trig v(in_nor3_1_kit_c)  val=$&half rise=1 targ v(out_nor3_1_kit_c)  val=$&half fall=1
meas tran nor3_1_kit_c_rise  trig v(in_nor3_1_kit_c)  val=$&half fall=1 targ v(out_nor3_1_kit_c)  val=$&half rise=1

* worst arc of each cell, in ps
let inv_1_ps       = 1e12 * max(inv_1_a_rise, inv_1_a_fall)
let inv_1_kit_ps   = 1e12 * max(inv_1_kit_a_rise, inv_1_kit_a_fall)
let inv_2_ps       = 1e12 * max(inv_2_a_rise, inv_2_a_fall)
let inv_2_kit_ps   = 1e12 * max(inv_2_kit_a_rise, inv_2_kit_a_fall)
let buf_2_ps       = 1e12 * max(buf_2_a_rise, buf_2_a_fall)
let buf_2_kit_ps   = 1e12 * max(buf_2_kit_a_rise, buf_2_kit_a_fall)
let nand2_1_ps     = 1e12 * max(max(nand2_1_a_rise, nand2_1_a_fall), max(nand2_1_b_rise, nand2_1_b_fall))
let nand2_1_kit_ps = 1e12 * max(max(nand2_1_kit_a_rise, nand2_1_kit_a_fall), max(nand2_1_kit_b_rise, nand2_1_kit_b_fall))
let nor2_1_ps      = 1e12 * max(max(nor2_1_a_rise, nor2_1_a_fall), max(nor2_1_b_rise, nor2_1_b_fall))
let nor2_1_kit_ps  = 1e12 * max(max(nor2_1_kit_a_rise, nor2_1_kit_a_fall), max(nor2_1_kit_b_rise, nor2_1_kit_b_fall))
let nor3_1_ps      = 1e12 * max(max(max(nor3_1_a_rise, nor3_1_a_fall), max(nor3_1_b_rise, nor3_1_b_fall)), max(nor3_1_c_rise, nor3_1_c_fall))
let nor3_1_kit_ps  = 1e12 * max(max(max(nor3_1_kit_a_rise, nor3_1_kit_a_fall), max(nor3_1_kit_b_rise, nor3_1_kit_b_fall)), max(nor3_1_kit_c_rise, nor3_1_kit_c_fall))

* ratios to the kit twins
let inv_1_ratio    = inv_1_ps / inv_1_kit_ps
let inv_2_ratio    = inv_2_ps / inv_2_kit_ps
let buf_2_ratio    = buf_2_ps / buf_2_kit_ps
let nand2_1_ratio  = nand2_1_ps / nand2_1_kit_ps
let nor2_1_ratio   = nor2_1_ps / nor2_1_kit_ps
let nor3_1_ratio   = nor3_1_ps / nor3_1_kit_ps

* worst of the per-arc ratios: same pin and output edge on both cells
let inv_1_arc_ratio   = max(inv_1_a_rise / inv_1_kit_a_rise, inv_1_a_fall / inv_1_kit_a_fall)
let inv_2_arc_ratio   = max(inv_2_a_rise / inv_2_kit_a_rise, inv_2_a_fall / inv_2_kit_a_fall)
let buf_2_arc_ratio   = max(buf_2_a_rise / buf_2_kit_a_rise, buf_2_a_fall / buf_2_kit_a_fall)
let nand2_1_arc_ratio = max(max(max(nand2_1_a_rise / nand2_1_kit_a_rise, nand2_1_a_fall / nand2_1_kit_a_fall), nand2_1_b_rise / nand2_1_kit_b_rise), nand2_1_b_fall / nand2_1_kit_b_fall)
let nor2_1_arc_ratio  = max(max(max(nor2_1_a_rise / nor2_1_kit_a_rise, nor2_1_a_fall / nor2_1_kit_a_fall), nor2_1_b_rise / nor2_1_kit_b_rise), nor2_1_b_fall / nor2_1_kit_b_fall)
let nor3_1_arc_ratio  = max(max(max(max(max(nor3_1_a_rise / nor3_1_kit_a_rise, nor3_1_a_fall / nor3_1_kit_a_fall), nor3_1_b_rise / nor3_1_kit_b_rise), nor3_1_b_fall / nor3_1_kit_b_fall), nor3_1_c_rise / nor3_1_kit_c_rise), nor3_1_c_fall / nor3_1_kit_c_fall)

print inv_1_ps inv_1_kit_ps inv_1_ratio
print inv_2_ps inv_2_kit_ps inv_2_ratio
print buf_2_ps buf_2_kit_ps buf_2_ratio
print nand2_1_ps nand2_1_kit_ps nand2_1_ratio
print nor2_1_ps nor2_1_kit_ps nor2_1_ratio
print nor3_1_ps nor3_1_kit_ps nor3_1_ratio
print inv_1_arc_ratio inv_2_arc_ratio buf_2_arc_ratio
print nand2_1_arc_ratio nor2_1_arc_ratio nor3_1_arc_ratio
.endc

* pre-stop unit arcs, measured on this transient
.include prestop2_1_delay.sp

.end

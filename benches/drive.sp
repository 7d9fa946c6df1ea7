* Prelix drive bench: saturation current per um of each finger width
* ------------------------------------------------------------------------------
* drive.sp     Saturation current per um against the kit's devices
* ------------------------------------------------------------------------------
* One device a fixture at L = 0.15 um, each fed by its own source. An nfet
* has gate and drain at VDD and source and bulk at 0. A pfet has gate and
* drain at 0 and source and bulk at VDD. The widths are those the sizing
* loop searches, and the references are the devices of the kit's
* sky130_fd_sc_hd__inv_1 (nfet_01v8 0.65 um, pfet_01v8_hvt 1.0 um). The
* ratios to the references are left to python -m prelix.drive.

* ------------------------------------------------------------------------------
* Gates and wells
* ------------------------------------------------------------------------------

Vgate              gate               0 {vdd}
Vwell              well               0 {vdd}

* ------------------------------------------------------------------------------
* nfet, drain at VDD
* ------------------------------------------------------------------------------

Vnfet_0p36         drain_nfet_0p36    0 {vdd}
Xnfet_0p36         drain_nfet_0p36 gate 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15

Vnfet_0p38         drain_nfet_0p38    0 {vdd}
Xnfet_0p38         drain_nfet_0p38 gate 0 0 sky130_fd_pr__special_nfet_01v8 w=0.38 l=0.15

Vnfet_0p40         drain_nfet_0p40    0 {vdd}
Xnfet_0p40         drain_nfet_0p40 gate 0 0 sky130_fd_pr__special_nfet_01v8 w=0.40 l=0.15

Vnfet_0p42         drain_nfet_0p42    0 {vdd}
Xnfet_0p42         drain_nfet_0p42 gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

Vnfet_kit          drain_nfet_kit     0 {vdd}
Xnfet_kit          drain_nfet_kit gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* ------------------------------------------------------------------------------
* pfet_01v8_hvt, source at VDD
* ------------------------------------------------------------------------------

Vpfet_0p42         source_pfet_0p42   0 {vdd}
Xpfet_0p42         0 0 source_pfet_0p42 well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

Vpfet_0p46         source_pfet_0p46   0 {vdd}
Xpfet_0p46         0 0 source_pfet_0p46 well sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15

Vpfet_0p50         source_pfet_0p50   0 {vdd}
Xpfet_0p50         0 0 source_pfet_0p50 well sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15

Vpfet_0p55         source_pfet_0p55   0 {vdd}
Xpfet_0p55         0 0 source_pfet_0p55 well sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

Vpfet_kit          source_pfet_kit    0 {vdd}
Xpfet_kit          0 0 source_pfet_kit well sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* ------------------------------------------------------------------------------
* Kit inv_1
* ------------------------------------------------------------------------------
* The kit's own inv_1 holds the reference devices, and is measured as well
* so that the bare references can be checked against it. With A and Y both
* at VDD only its nfet conducts, and with both at 0 only its pfet. signoff
* also refuses a deck that instantiates no library or kit cell.

Vinv_kit_nfet      out_inv_kit_nfet   0 {vdd}
Xinv_kit_nfet      gate 0 0 well well out_inv_kit_nfet sky130_fd_sc_hd__inv_1

Vinv_kit_pfet      pwr_inv_kit_pfet   0 {vdd}
Xinv_kit_pfet      0 0 0 well pwr_inv_kit_pfet 0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Each source current is negative while the source delivers it, and is
* given in uA per um of width.

.control
op
let nfet_0p36_ua_um    = -1e6 * i(vnfet_0p36)      / 0.36
let nfet_0p38_ua_um    = -1e6 * i(vnfet_0p38)      / 0.38
let nfet_0p40_ua_um    = -1e6 * i(vnfet_0p40)      / 0.40
let nfet_0p42_ua_um    = -1e6 * i(vnfet_0p42)      / 0.42
let nfet_kit_ua_um     = -1e6 * i(vnfet_kit)       / 0.65
let pfet_0p42_ua_um    = -1e6 * i(vpfet_0p42)      / 0.42
let pfet_0p46_ua_um    = -1e6 * i(vpfet_0p46)      / 0.46
let pfet_0p50_ua_um    = -1e6 * i(vpfet_0p50)      / 0.50
let pfet_0p55_ua_um    = -1e6 * i(vpfet_0p55)      / 0.55
let pfet_kit_ua_um     = -1e6 * i(vpfet_kit)       / 1.0
let inv_kit_nfet_ua_um = -1e6 * i(vinv_kit_nfet)   / 0.65
let inv_kit_pfet_ua_um = -1e6 * i(vinv_kit_pfet)   / 1.0
print nfet_0p36_ua_um nfet_0p38_ua_um nfet_0p40_ua_um nfet_0p42_ua_um
print pfet_0p42_ua_um pfet_0p46_ua_um pfet_0p50_ua_um pfet_0p55_ua_um
print nfet_kit_ua_um pfet_kit_ua_um
print inv_kit_nfet_ua_um inv_kit_pfet_ua_um
.endc

.end

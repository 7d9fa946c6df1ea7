* Prelix drive check: nfet_01v8 at 0.42 um by a gate sweep
* ------------------------------------------------------------------------------
* drive_check.sp     Second measurement of the 0.42 um nfet drive
* ------------------------------------------------------------------------------
* Drawn up apart from the drive bench. The drain is held at VDD while the
* gate is swept from 0 in steps of VDD / 160, and the current is read at
* VDD by linear interpolation. The nfet of the kit's inv_1 is swept the same
* way through its input, with its output held at VDD, so that its pfet
* carries no current.

.csparam supply={vdd}

Vgate       gate        0 0

Vnfet       drain_nfet  0 {vdd}
Xnfet       drain_nfet gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

Vout_kit    out_kit     0 {vdd}
Vpwr_kit    pwr_kit     0 {vdd}
Xkit        gate 0 0 pwr_kit pwr_kit out_kit sky130_fd_sc_hd__inv_1

.control
* The sweep runs one step past VDD, because the rounding of the summed
* steps can leave the last point just short of it and the reading void.
let step = supply / 160
let stop = supply + step
dc vgate 0 $&stop $&step

* source currents are negative while the source delivers them
let nfet_ua_um = -1e6 * i(vnfet) / 0.42
let kit_ua_um  = -1e6 * i(vout_kit) / 0.65
meas dc check_nfet_0p42_ua_um find nfet_ua_um at=$&supply
meas dc check_nfet_kit_ua_um  find kit_ua_um  at=$&supply
.endc

.end

* Test input: a subcircuit with ports and no devices
* ------------------------------------------------------------------------------
* no_devices.spice     Empty subcircuit
* ------------------------------------------------------------------------------

.subckt no_devices VGND VNB VPB VPWR
.ends

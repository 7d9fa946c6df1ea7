# ------------------------------------------------------------------------------
# setRC.tcl     Wire parasitics for placement estimates
# ------------------------------------------------------------------------------

# Layer R and C come from the kit's technology LEF.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3

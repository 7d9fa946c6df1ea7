# ------------------------------------------------------------------------------
# pdn.tcl     Power grid: met1 rails and met4 straps
# ------------------------------------------------------------------------------

# Global connections
source $::env(PLATFORM_DIR)/connect.tcl

# Voltage domain
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# Core grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -pitch {6.90} -offset {3.45}
add_pdn_connect -grid {grid} -layers {met1 met4}

# ------------------------------------------------------------------------------
# tapcell.tcl     Well taps of the prelix_core rows
# ------------------------------------------------------------------------------

# Magic measures latch-up distance (LU.2, LU.3, 15 um) from the tap contact,
# not the tap cell's edge, so taps go 14 um apart.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"

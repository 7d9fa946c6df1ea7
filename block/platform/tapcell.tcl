# ------------------------------------------------------------------------------
# tapcell.tcl     Well taps of the prelix_core rows
# ------------------------------------------------------------------------------

# Magic measures latch-up distance (LU.2, LU.3, 15 um) from the tap contact,
# not the tap cell's edge, so taps go 14 um apart.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"

# tapcell places none in a core narrower than the distance
set taps 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq $::env(TAP_CELL_NAME)} { incr taps }
}
if {$taps == 0} {
  error "no $::env(TAP_CELL_NAME) placed: the core is narrower than the tap distance"
}

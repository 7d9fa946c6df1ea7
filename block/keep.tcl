# ------------------------------------------------------------------------------
# keep.tcl     Keep the block's instances as written
# ------------------------------------------------------------------------------

# Resizing or removing buffers would drop row cells from the block. Supplies
# are joined first, because global_connect skips do-not-touch instances.
source $::env(PLATFORM_DIR)/connect.tcl
set_dont_touch [get_cells *]

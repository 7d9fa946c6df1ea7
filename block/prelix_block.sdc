# ------------------------------------------------------------------------------
# prelix_block.sdc     Constraints of the release-1 block
# ------------------------------------------------------------------------------

# Virtual clock: the block is combinational
create_clock -name vclk -period 10.0

set_input_delay  2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# keeper_hand_nokeeper.toml     Keeper bench with the GT cell's keeper removed
# ------------------------------------------------------------------------------

include = "signoff/prelix.limits.toml"

# The GT schematic is written without its keeper by the test that runs
# this configuration.
[library]
cells     = ["prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1"]
layout    = ""
schematic = "cells/{cell}.spice"

[[cell]]
name      = "prelix__prestop2_gt_1"
schematic = "build/test_keeper_hand/prelix__prestop2_gt_1.spice"

[[bench]]
name = "keeper"
deck = "benches/keeper.sp"
post = ".venv/bin/python -m prelix.keeper --post"

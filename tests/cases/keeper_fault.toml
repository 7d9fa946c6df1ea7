# ------------------------------------------------------------------------------
# keeper_fault.toml     Keeper bench on the cells of the keeper fault
# ------------------------------------------------------------------------------

include = "signoff/prelix.limits.toml"

# The three schematics are written by the patched generator in the test
# that runs this configuration.
[library]
cells     = ["prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1"]
layout    = ""
schematic = "build/test_keeper_fault/{cell}.spice"

[[bench]]
name = "keeper"
deck = "benches/keeper.sp"
post = ".venv/bin/python -m prelix.keeper --post"

# ------------------------------------------------------------------------------
# leakage_fault.toml     Leakage bench on a GT cell with a planted pfet
# ------------------------------------------------------------------------------

include = "signoff/prelix.limits.toml"

[library]
cells     = ["prelix__inv_1", "prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1"]
# committed schematics only, so the tests need no build
layout    = ""
schematic = "cells/{cell}.spice"

[[cell]]
name      = "prelix__prestop2_gt_1"
layout    = ""
schematic = "tests/cases/leakage_gt_fault.spice"

[[cell]]
name   = "prelix__prestop2_lt_1"
layout = ""

[[cell]]
name   = "prelix__cmp2_eq_1"
layout = ""

[[bench]]
name = "leakage_try"
deck = "build/try_leak/leakage.sp"

# ------------------------------------------------------------------------------
# delay_check_prestop.toml     Second measurement of one pre-stop delay arc
# ------------------------------------------------------------------------------

include = "signoff/prelix.limits.toml"

# Every cell on its schematic. The arc does not pass through inv_1, whose
# layout is not needed here.
[library]
cells     = ["prelix__inv_1", "prelix__prestop2_gt_1", "prelix__prestop2_lt_1", "prelix__cmp2_eq_1"]
layout    = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "delay_check_prestop"
deck = "tests/cases/delay_check_prestop.sp"

# Written from the delay bench by the test that runs this configuration
[[bench]]
name = "delay_check_fixture"
deck = "build/test_delay_check/fixture.sp"

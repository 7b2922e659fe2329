# ------------------------------------------------------------------
# opamp.toml   configuration with every kind of block, for member.test
# ------------------------------------------------------------------

include = "signoff/opamp.limits.toml"
name = "opamp"

[library]
cells = ["kiln_opamp"]
layout = "build/opamp/kiln_opamp.gds"
schematic = "build/opamp/kiln_opamp.spice"

[spice]
init = ["set num_threads=1"]

[[cell]]
name = "kiln_opamp"
parasitics = "rc"

# a comment between blocks
[[bench]]
name = "ol"
deck = "benches/ol.sp"
post = "tclsh benches/pred_err.tcl"
as_printed = ["gbw_pred_err_pct", "pm_pred_err_pct"]

[[bench]]
name = "range"
deck = "benches/range.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[rebuilt]]
committed = "views/kiln_opamp.spice"
built = "build/opamp/kiln_opamp.spice"

[[spec]]
name = "servo_settles"
figure = "startup.ripple_uv"
max = 100
unit = "uV"

[[fault]]
name = "nc_short"
patch = "tests/faults/nc_short.patch"
build = "make redraw"
fails = "lvs"

# ============================================================================
# slice.toml -- small drawn configuration for the datasheet tests
# ============================================================================
kind = "analog"
kit  = "sky130"

[library]
cells  = ["slice"]
layout = "build/layout/{cell}.gds"

[[bench]]
name = "pair"
deck = "benches/pair.sp"

[[bench]]
name = "bare"
deck = "benches/bare.sp"

[[spec]]
name   = "decisions"
figure = "pair.decision_errors"
max    = 0
about  = "decisions against their input"

[[goal]]
figure = "slice.area_um2"

[[fault]]
patch = "tests/faults/missing_contact.patch"
fails = "lvs"

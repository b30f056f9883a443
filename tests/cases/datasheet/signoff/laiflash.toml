# ============================================================================
# laiflash.toml -- small configuration for the datasheet tests
# ============================================================================
include = "signoff/laiflash.limits.toml"

[library]
cells     = ["ladder", "slice"]
schematic = "analog/{cell}.spice"

[[cell]]
name   = "slice"
layout = "build/layout/slice.gds"

[[bench]]
name    = "converter"
command = "python3 benches/converter.py"
cell    = ["ladder", "slice"]

[[bench]]
name    = "ladder_only"
command = "python3 benches/ladder.py"
cell    = ["ladder"]

[[bench]]
name    = "model"
command = "python3 benches/model.py"
cell    = ["ladder", "slice"]

[[bench]]
name      = "logic"
command   = "python3 benches/logic.py"
no_corners = "a logic bench"

[[bench]]
name    = "flow"
command = "python3 benches/flow.py"

[[bench]]
name    = "slice"
command = "python3 benches/slice.py"
cell    = ["ladder", "slice"]

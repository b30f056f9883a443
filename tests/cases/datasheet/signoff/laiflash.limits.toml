# laiflash.limits.toml -- small limits for the datasheet tests
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[spec]]
name    = "conversion_typ"
figure  = "converter.missing_codes"
max     = 0
unit    = "codes"
corners = ["tt"]
about   = "missing codes at typical"

[[spec]]
name    = "residual_offset"
figure  = "converter.residual_offset_mv"
max     = 6
unit    = "mV"
samples = 3
corners = ["ss_hot"]
about   = "largest offset after trim"

[[spec]]
name    = "model_agreement"
figure  = "converter.model_error_lsb"
max     = 0.2
unit    = "LSB"
about   = "model against transistors"

[[spec]]
name    = "yield"
figure  = "model.yield_pct"
min     = 99
unit    = "%"
about   = "dies within 0.5 LSB"

[[spec]]
name    = "ladder_ohm"
figure  = "ladder_only.ladder_ohm"
min     = 3900
unit    = "ohm"
about   = "ladder resistance"

[[spec]]
name    = "speed_stretch"
figure  = "converter.missing_codes"
max     = 0
unit    = "codes"
stretch = true
about   = "a stretch row, judged from its values"

# Made-up configuration for tests/test_rc.py: two corners, four rows of one bench
kind = "models"
kit  = "sky130"

[models]
no_liberty = "a made-up amplifier for the document's tests"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "high"

[[cell]]
name   = "sopla_core"
layout = "build/gds/sopla_core.gds"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name       = "logic"
command    = "sh benches/logic/run.sh"
no_corners = "logic simulation has no process corner"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 8
unit   = "dB"

[[spec]]
name   = "nf"
figure = "amp.nf_db"
max    = 6
unit   = "dB"

[[spec]]
name    = "power"
figure  = "amp.p_mw"
max     = 28
unit    = "mW"
corners = ["tt"]
reason  = "power is stated at the typical corner only"

[[spec]]
name    = "flatness_untrimmed"
figure  = "amp.flat_db"
max     = 3
unit    = "dB"
stretch = true

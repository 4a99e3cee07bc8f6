# benches for the crossings runner: two command benches, one with an extracted cell, and a deck
include = "signoff/sopquint.limits.toml"

[[bench]]
name = "tuning"
command = "python3 benches/tuning.py"
cell = ["iref", "vco"]

[[bench]]
name = "vtune_ripple"
deck = "benches/vtune_ripple_tb.spice"

[[bench]]
name = "ilfm"
command = "python3 benches/ilfm.py"
cell = ["iref", "ilfm"]

[[cell]]
name = "ilfm"
extracted = "build/layout/ilfm.pex.spice"

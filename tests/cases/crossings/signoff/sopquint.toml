# two benches for the crossings runner: a command bench and a deck
include = "signoff/sopquint.limits.toml"

[[bench]]
name = "tuning"
command = "python3 benches/tuning.py"
cell = ["iref", "vco"]

[[bench]]
name = "vtune_ripple"
deck = "benches/vtune_ripple_tb.spice"

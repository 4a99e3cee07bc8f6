# small configuration for the datasheet tests
include = "tests/cases/datasheet/small.limits.toml"

[[spec]]
name = "trim_order"
figure = "ilfm_trim.trim_step_mhz"
min = 10
unit = "MHz"
about = "smallest fall of the tank resonance from one trim code to the next"
corners = ["tt"]

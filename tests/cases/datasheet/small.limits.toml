# small specification table for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_high"
figure = "tuning.fout_max_ghz"
min = 4.10
unit = "GHz"
about = "five times the highest oscillator frequency over every band"

[[spec]]
name = "ref_spur"
figure = "spur.spur_dbc"
max = -42
unit = "dBc"
about = "100 MHz spur at the 800 MHz oscillator"
samples = 2

[[spec]]
name = "loop_bandwidth"
figure = "model.fc_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "unity-gain frequency of the linear loop"

[[spec]]
name = "power_fallback"
figure = "loop_fb.power_mw"
stretch = true
unit = "mW"
about = "supply power in fallback mode, reported"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
about = "violations of the routed logic"
corners = ["tt"]

[[spec]]
name = "area"
figure = "area.total_mm2"
stretch = true
unit = "mm2"
about = "area estimate, reported"
corners = ["tt"]

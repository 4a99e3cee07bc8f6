kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "hrr_core"
figure = "ilfm_core.hrr_core_db"
min = 20
unit = "dB"
about = "worse of the fourth and sixth harmonics below the fifth at the tank"
corners = ["tt"]

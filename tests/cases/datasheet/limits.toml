[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "offset"
figure = "offset.offset_uv"
min = -60
max = 60
unit = "uV"
corners = ["tt", "ss"]
at = {vdd = [1.62, 1.98]}
samples = 2

[[spec]]
name = "pm_phase1"
figure = "loop1.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "pd_current"
figure = "pd.iavdd_na"
max = 500
unit = "nA"
corners = ["ss"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.offset_error_uv"
min = -20
max = 20
unit = "uV"
corners = ["tt"]
samples = 4

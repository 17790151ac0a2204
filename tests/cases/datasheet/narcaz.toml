include = ["tests/cases/datasheet/limits.toml"]

[[corner]]
name = "ss_rlow"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "noise_phase2"
figure = "noise.phase2_nv"
max = 60
stretch = true
unit = "nV/rtHz"

[[spec]]
name = "ripple"
figure = "model.ripple_uvpp"
max = 100
stretch = true
unit = "uVpp"

[[spec]]
name = "model_transistor_ripple"
figure = "model.transistor_ripple_uvpp"
stretch = true
unit = "uVpp"

[[cell]]
name = "null_core"
layout = "build/gds/null_core.gds"

[library]
cells = ["bias", "main_amp", "null_core"]

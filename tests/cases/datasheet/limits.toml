kind = "models"

[[spec]]
name = "range_high"
figure = "dline.f_high_ghz"
min = 3.2
unit = "GHz"
about = "highest frequency | a band reaches"

[[spec]]
name = "jitter"
figure = "noise.rj_ps"
max = 0.8
unit = "ps rms"
about = "added random jitter"
corners = ["ss"]

[[spec]]
name = "edge_shift"
figure = "strike.edge_shift_max_ps"
max = 15
unit = "ps"
stretch = true
about = "largest strike edge shift"

[[spec]]
name = "relock"
figure = "model.relock_err_ps"
max = 5
unit = "ps"
about = "relock error"

include = "limits.toml"

[[bench]]
name = "dline"
deck = "benches/dline.sp"

[[bench]]
name = "logic"
command = "true"
no_corners = "runs once"

[[spec]]
name = "duty_shift"
figure = "dline.duty_shift_pct"
max = 0.1
unit = "% of period"
about = "worst duty shift a stage"

[[spec]]
name = "bench_failures"
figure = "logic.failures"
max = 0
about = "failed checks"
corners = ["tt"]

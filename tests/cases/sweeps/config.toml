# ------------------------------------------------------------------------------------------------
# config.toml : configuration of the sweep table's test cases
# ------------------------------------------------------------------------------------------------
[[bench]]
name = "drv"
deck = "bench/drv.sp"

[[bench]]
name       = "logic"
command    = "make -s logic"
no_corners = "an RTL simulation"

[[spec]]
name   = "drv_rise"
figure = "drv.rise_ps"
max    = 30
unit   = "ps"

[[spec]]
name   = "drv_level"
figure = "drv.level"
min    = 5

[[spec]]
name    = "drv_duty"
figure  = "drv.duty_pct"
unit    = "%"
stretch = true

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0

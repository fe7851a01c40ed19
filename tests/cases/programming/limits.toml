# ---------------------------------------------------------------------------
# limits.toml : two corners and three rows for the table reader
# ---------------------------------------------------------------------------

kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.8
temp    = 27

[[spec]]
name    = "cold"
figure  = "op.inv1_vout_error_mv"
max     = 10
corners = ["tt", "ss"]
at      = {temp = -20, vdd = [0.72, 0.8, 0.88]}

[[spec]]
name    = "hot"
figure  = "op.inv1_vout_error_mv"
max     = 10
corners = ["ss"]
at      = {temp = 110, vdd = [0.72, 0.8, 0.88]}

[[spec]]
name    = "spread"
figure  = "op.inv1_current_na"
max     = 0.0333

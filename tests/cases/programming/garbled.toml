# ---------------------------------------------------------------------------
# garbled.toml : a temperature that is not a number
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name    = "cold"
corners = ["tt"]
at      = {temp = minus20, vdd = [0.8]}

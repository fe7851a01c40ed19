# ---------------------------------------------------------------------------
# no_corner.toml : a spec row that names a corner not defined
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[spec]]
name    = "cold"
corners = ["fs"]
at      = {temp = -20}

# ---------------------------------------------------------------------------
# study_corners.toml    corners and a row for the study tests
# ---------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25
params  = { rscale = 1.00, cscale = 1.00, cwire = "0.15f" }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125
params  = { rscale = 1.15, cscale = 1.10, cwire = "0.15f" }

[[spec]]
name   = "overlap"
figure = "vco.overlap_min_pct"
min    = 5
unit   = "%"
at     = { temp = [-40, 125] }

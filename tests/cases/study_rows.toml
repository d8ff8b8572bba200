# ---------------------------------------------------------------------------
# study_rows.toml    rows for the study tests
# ---------------------------------------------------------------------------

include = [
    "tests/cases/study_corners.toml",
]

[[bench]]
name    = "shot"
command = "true"

[[spec]]
name   = "width"
figure = "shot.width_ps"
min    = 40
max    = 60
unit   = "ps"
about  = "reset overlap"

[[spec]]
name   = "error"
figure = "shot.error_ps"
max    = 3
unit   = "ps"

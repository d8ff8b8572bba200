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

[[spec]]
name    = "code"
figure  = "pump_codes.ip_code8_ua"
min     = 9.7
max     = 10.7
unit    = "uA"
corners = ["tt"]

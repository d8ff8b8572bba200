# ---------------------------------------------------------------------------
# datasheet_rows.toml    rows for the datasheet tests
# ---------------------------------------------------------------------------

[[spec]]
name   = "width"
figure = "shot.width_ps"
min    = 40
max    = 60
unit   = "ps"
about  = "reset overlap"

[[spec]]
name   = "bw"
figure = "model.bw_min_mhz"
min    = 7
unit   = "MHz"

[[spec]]
name    = "stretch_res"
figure  = "model.kres_ps"
max     = 2.5
unit    = "ps"
stretch = true

[[spec]]
name   = "jitter"
figure = "model.jitter_rms_ps"
max    = 5
unit   = "ps"

[[spec]]
name   = "spur"
figure = "pump.spur_dbc"
max    = -35
unit   = "dBc"

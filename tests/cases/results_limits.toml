kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "phase_error"
figure = "phase.rms_phase_err_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "power"
figure = "function.power_mw"
max = 40
unit = "mW"
corners = ["tt"]

[[spec]]
name = "p1db"
figure = "compress.p1db_dbm"
min = -3
unit = "dBm"

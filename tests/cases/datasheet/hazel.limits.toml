# Two-corner limits of the datasheet generator's test case

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 60
unit   = "dB"
about  = "Lowest gain"

[[spec]]
name   = "settling"
figure = "settling.error_pct"
max    = 0.1
unit   = "%"
about  = "Settling error"

[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 74
unit   = "dB"
about  = "SNDR at -6 dBFS, model"

[[spec]]
name   = "conversion"
figure = "modulator.error_fs"
min    = -0.02
max    = 0.02
unit   = "FS"
at     = {xin = [0.25, -0.5]}
about  = "Sinc2 mean minus the ideal value"

[[spec]]
name    = "power_stretch"
figure  = "modulator.power_uw"
max     = 150
unit    = "uW"
at      = {xin = 0.25}
corners = ["tt"]
stretch = true
reason  = "typical corner only"
about   = "Power, stretch goal"

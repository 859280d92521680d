include = "limits.toml"

[[spec]]
name   = "centre"
figure = "ac.fc_mhz"
min    = 49.5
max    = 50.5
unit   = "MHz"

[[spec]]
name    = "gain_mc"
figure  = "ac.gain_db"
min     = 30
samples = 3
unit    = "dB"

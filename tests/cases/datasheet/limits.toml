kind = "analog"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB"

[[spec]]
name   = "supply"
figure = "ac.idd_ma"
max    = 1.5
unit   = "mA"

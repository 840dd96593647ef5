# Two rows in the form of the specification's limits, for the table test
[[spec]]
name   = "ecg_gain"
figure = "ecg.gain_db"
min    = 39.0
max    = 41.0
unit   = "dB"

[[spec]]
name    = "carrier_imbalance"
figure  = "carrier.imbalance_na"
min     = -50.0
max     = 50.0
unit    = "nA"

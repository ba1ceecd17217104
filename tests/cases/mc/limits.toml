# Monte Carlo test limits

kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
samples = 30

[[spec]]
name = "imd3"
figure = "twotone.imd3_dbc"
max = -36
unit = "dBc"
samples = 30

[[spec]]
name = "gain_corners"
figure = "ac.gain_db"
min = 10
unit = "dB"

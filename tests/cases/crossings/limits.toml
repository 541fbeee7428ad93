# Limits for the report tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 3.5
max = 4.5
unit = "dB"
about = "Passband gain, input to output, code 4"

[[spec]]
name = "cutoff"
figure = "ac.fc_mhz"
min = 0.7
max = 1.3
unit = "MHz"
about = "Cutoff (-3 dB) at code 4, untrimmed"

[[spec]]
name = "stability"
figure = "step.overshoot_pct"
max = 10
unit = "%"
about = "Overshoot of the step response, code 7"

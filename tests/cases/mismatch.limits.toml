# Limits for the report tests
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 3.5
max = 4.5
unit = "dB"
samples = 30
about = "Passband gain under mismatch, code 4, every sample"

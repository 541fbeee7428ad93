# Mismatch rows for the report tests
include = "tests/cases/mismatch.limits.toml"

[[spec]]
name = "cutoff_mismatch"
figure = "ac.fc_mhz"
min = 0.7
max = 1.3
unit = "MHz"
samples = 30
about = "Cutoff at code 4 under mismatch, every sample"

[[spec]]
name = "q_mismatch"
figure = "ac.q"
min = 0.672
max = 0.742
samples = 30
about = "Pole Q at code 4 under mismatch, every sample"

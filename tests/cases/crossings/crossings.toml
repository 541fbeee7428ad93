# Two crossing corners for the report tests
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ff_3v0_125_fast"
process = "ff"
vdd = 3.0
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fs_3v0_m40"
process = "fs"
vdd = 3.0
temp = -40

[[bench]]
name = "ac"
deck = "tb/ac.sp"
post = "python3 scripts/qfit.py ac_resp.txt --names q"

[[bench]]
name = "step"
deck = "tb/step.sp"

[[bench]]
name = "sel_block"
deck = "tb/blocks/sel.sp"

[[spec]]
name = "stopband_30mhz"
figure = "ac.atten30_db"
min = 53
unit = "dB"
about = "Attenuation at 30 MHz against the passband, code 4"

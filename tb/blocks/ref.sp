* gursk reference block bench
.include spice/gursk_ref.spice

* Supply ramp and a bench start pulse, 10 us
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vstart start 0 dc 0 ac 0 pwl(0 0 1u {vdd} 10u {vdd} 10.05u 0)

* Unit line from a bench diode, PTAT current, 4 pF of unit gates
bbp vbp 0 i=0.6u*(temper+273.15)/300.15
xbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
cbp vbp vdd 4p

xdut vref vbn vbpr vbp start vdd 0 gursk_ref
* Gates of the 48 Mp1 and 96 Mn3 units in the two resistors
cgp vbpr vdd 1.6p
cgn vbn 0 15p

* Unit Mp1 on vbpr against a unit Mn3 on vbn, drains at the resistors' levels
xp1 pd vbpr vdd vdd sg13_hv_pmos w=1u l=10u
vpd pd pdm 0
xn3 nd vbn 0 0 sg13_hv_nmos w=3u l=10u
vnd nd0 nd 0
bmid pdm 0 v=v(vref)
bmid2 nd0 0 v=v(vref)-0.5

.control
set num_threads=1
op
let vref_v = v(vref)
let vbn_v = v(vbn)
let vbpr_v = v(vbpr)
echo "vbpr_v = $&vbpr_v"
let ip1 = i(vpd)
let in3 = i(vnd)
let imbalance_pct = 100*(in3 - ip1)/ip1
let idd_ua = -1e6*i(vdd)
echo "vref_v = $&vref_v"
echo "vbn_v = $&vbn_v"
echo "imbalance_pct = $&imbalance_pct"
echo "idd_ua = $&idd_ua"

* Line noise on vbn, 10 Hz to 10 MHz
noise v(vbn) vstart dec 20 10 10meg 1
setplot noise2
let vbn_noise_uv = 1e6*onoise_total
echo "vbn_noise_uv = $&vbn_noise_uv"
setplot op1
noise v(vbpr) vstart dec 20 10 10meg 1
setplot noise4
let vbpr_noise_uv = 1e6*onoise_total
echo "vbpr_noise_uv = $&vbpr_noise_uv"
setplot op1

* Settling after start falls
tran 20n 60u 0 50n
meas tran vbn_end avg v(vbn) from=55u to=60u
let err = abs(v(vbn) - vbn_end)
meas tran vbn_settle when err=1m cross=last
let vbn_settle_us = 1e6*vbn_settle
echo "vbn_settle_us = $&vbn_settle_us"
.endc
.end

* gursk settling after a code change from 0 to 7
.include spice/gursk.spice

* Supply, code 0 until 80 us, then code 7 with 10 ns edges
* The change comes after start-up has settled at every corner (30 us at ss_hot_bcs).
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vs0 s0 0 dc 0 pwl(0 0 80u 0 80.01u {vdd})
vs1 s1 0 dc 0 pwl(0 0 80u 0 80.01u {vdd})
vs2 s2 0 dc 0 pwl(0 0 80u 0 80.01u {vdd})
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 1 kohm, and load
vsig src 0 dc 1.0
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

* Settle is the last time vout is 5 mV off its level at the end
tran 20n 1.5m 0 200n
meas tran vbefore avg v(vout) from=70u to=80u
meas tran vfinal avg v(vout) from=1.45m to=1.5m
let err = abs(v(vout) - vfinal)
meas tran last when err=5m cross=last
meas tran vpeak max v(vout) from=80u to=1.5m
meas tran vlow min v(vout) from=80u to=1.5m
let settle_code_us = 1e6*(last - 80u)

* Read the Mn3 line across the change
* Every unit's current follows vbn, so a step here moves the cutoff until the line's slow
* filter brings it back.
meas tran vbn_before avg v(xdut.vbn) from=70u to=80u
meas tran vbn_after avg v(xdut.vbn) from=100u to=110u
let vbn_step_mv = 1000*(vbn_after - vbn_before)
echo "vbn_step_mv = $&vbn_step_mv"
let excursion_mv = 1000*(vpeak - vlow)
let level_shift_mv = 1000*(vfinal - vbefore)
echo "excursion_mv = $&excursion_mv"
echo "level_shift_mv = $&level_shift_mv"
echo "settle_code_us = $&settle_code_us"
.endc
.end

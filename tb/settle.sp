* gursk 100 mV step settling at code 4
.include spice/gursk.spice

* Supply and code 4
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 100 mV step with a 10 ns edge at 5 us, 1 kohm, and load
vsig src0 0 dc 1.0
vstep src src0 dc 0 pulse(0 100m 5u 10n 10n 1 2)
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1
save v(vout) v(vref)

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

* Tighten the solver below the 0.1% band
* The band is about 160 uV on a node near 2 V, which reltol=1e-4 does not resolve.
option reltol=1e-6 vntol=1e-8 abstol=1e-14
tran 2n 40u 0 5n
meas tran vstart avg v(vout) from=4u to=5u
meas tran vfinal avg v(vout) from=36u to=40u
let error = (v(vout) - vfinal)/(vfinal - vstart)
let magnitude = abs(error)
meas tran tband1 when magnitude=0.01 cross=last
meas tran tband01 when magnitude=0.001 cross=last
meas tran e2 find error at=7u
let step_mv = 1000*(vfinal - vstart)
let settle_1_us = 1e6*(tband1 - 5u)
let settle_0p1_us = 1e6*(tband01 - 5u)
let error_2us_pct = 100*e2
echo "step_mv = $&step_mv"
echo "settle_1_us = $&settle_1_us"
echo "settle_0p1_us = $&settle_0p1_us"
echo "error_2us_pct = $&error_2us_pct"
.endc
.end

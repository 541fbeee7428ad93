* gursk small-step response at code 7
.include spice/gursk.spice

* Supply and code 7
vdd vdd 0 {vdd}
vs0 s0 0 {vdd}
vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 20 mV step with a 10 ns edge, 1 kohm, and load
vsig src0 0 dc 1.0
vstep src src0 dc 0 pulse(0 20m 5u 10n 10n 1 2)
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

tran 1n 20u 0 2n
meas tran vstart avg v(vout) from=4u to=5u
meas tran vfinal avg v(vout) from=17u to=20u
meas tran vpeak max v(vout) from=5u to=20u
let step_mv = 1000*(vfinal - vstart)
let overshoot_pct = 100*(vpeak - vfinal)/(vfinal - vstart)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end

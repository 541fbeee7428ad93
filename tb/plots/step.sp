* gursk 100 mV step response at code 4, for the datasheet
.include spice/gursk.spice

* Supply and code 4
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 100 mV step with a 10 ns edge, 1 kohm, and load
vsig src0 0 dc 1.0
vstep src src0 dc 0 pulse(0 100m 5u 10n 10n 1 2)
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

* Run 60 us past the step, so that the level at the end is the final one
* Hold the step to 2 ns, as tb/step.sp does, for the 0.1% level. A run at reltol=1e-5 moved
* both settling times by under 0.01 us.
save vout
tran 10n 65u 0 2n

* Read the settling to 1% and 0.1% of the step
meas tran vstart avg v(vout) from=4u to=5u
meas tran vfinal avg v(vout) from=60u to=65u
let error_pct = 100*abs(v(vout) - vfinal)/abs(vfinal - vstart)
meas tran last1 when error_pct=1 cross=last
meas tran last01 when error_pct=0.1 cross=last
let step_mv = 1000*(vfinal - vstart)
let settle_1pct_us = 1e6*(last1 - 5u)
let settle_01pct_us = 1e6*(last01 - 5u)
echo "step_mv = $&step_mv"
echo "settle_1pct_us = $&settle_1pct_us"
echo "settle_01pct_us = $&settle_01pct_us"

* Write vout on a 10 ns grid
linearize v(vout)
wrdata step_wave.txt v(vout)
.endc
.end

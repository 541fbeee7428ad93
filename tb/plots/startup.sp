* gursk start-up from a 1 us supply ramp, code 4, for the datasheet
.include spice/gursk.spice

* Supply ramp and code 4
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
rs0 0 sel0 1k
rs1 0 sel1 1k
rs2 vdd sel2 1k

* Source, 1 kohm, and load
vsig src 0 dc 1.0
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1

* Centre the source on the settled vref
op
let vr = v(vref)
alter vsig dc = vr

* Run the ramp and settling
save vout vdd xdut.start
tran 20n 80u 0 50n

* Settle is the last time vout is 5 mV off its level at the end
meas tran vfinal avg v(vout) from=70u to=80u
let err = abs(v(vout) - vfinal)
meas tran last when err=5m cross=last
meas tran release when v(xdut.start)=1.65 fall=last
let settle_us = 1e6*(last - 1u)
let release_us = 1e6*release
echo "settle_us = $&settle_us"
echo "release_us = $&release_us"

* Write the waveforms on a 20 ns grid
linearize v(vout) v(xdut.start) v(vdd)
wrdata startup_wave.txt v(vout) v(xdut.start) v(vdd)
.endc
.end

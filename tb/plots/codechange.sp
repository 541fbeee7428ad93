* gursk code change from 0 to 7, for the datasheet
.include spice/gursk.spice

* Supply, code 0 until 80 us, then code 7 with 10 ns edges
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

* Run through the change, keeping the record from 70 us
save vout
tran 1n 110u 70u 20n

* Read the deviation and the settling to 5 mV of the level at the end
meas tran vbefore avg v(vout) from=70u to=80u
meas tran vfinal avg v(vout) from=105u to=110u
let deviation = abs(v(vout) - vbefore)
meas tran deviation_peak max deviation from=80u to=110u
let err = abs(v(vout) - vfinal)
meas tran last when err=5m cross=last
let deviation_mv = 1000*deviation_peak
let settle_code_us = 1e6*(last - 80u)
echo "deviation_mv = $&deviation_mv"
echo "settle_code_us = $&settle_code_us"

* Write vout on a 1 ns grid
* The select edges couple a glitch of a few ns onto vout, which a coarser grid cuts short.
linearize v(vout)
wrdata codechange_wave.txt v(vout)
.endc
.end

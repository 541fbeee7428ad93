* gursk model fit, filter response at code 4

* Supply and code 4
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 1 kohm, and load
vsig src 0 dc 1.0 ac 1
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1
save v(vref) v(vout) v(vin)

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr
op
let vref_v = v(vref)
let vout_v = v(vout)
echo "vref_v = $&vref_v"
echo "vout_v = $&vout_v"

ac dec 50 10k 100meg
wrdata response.txt v(vout) v(vin)
.endc
.end

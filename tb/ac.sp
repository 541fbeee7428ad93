* gursk ac response at code 4
.include spice/gursk.spice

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

* Centre the source on vref
op
let vr = v(vref)
echo "vref_v = $&vr"
alter vsig dc = vr
op
let offset_mv = 1000*(v(xdut.n2) - v(vin))
echo "offset_mv = $&offset_mv"

* Response from the source
* The loop's pole pair is fitted at the follower's output, ahead of the output section's
* real poles.
ac dec 100 1k 120meg
wrdata ac_loop.txt v(xdut.vf)
let resp = db(v(vout))
let inout = db(v(vout)/v(vin))
meas ac g0 find resp at=10k
meas ac gain_db find inout at=10k
let rel = resp - g0
meas ac fc when rel=-3 fall=1
meas ac pk max rel from=10k to=100meg
meas ac shelf100k find rel at=100k
let shelf_db = -shelf100k
echo "shelf_db = $&shelf_db"
let fc_mhz = fc/1e6
* A response that never rises above its 10 kHz gain has no peaking
let peaking_db = pk
if pk < 0
  let peaking_db = 0
end
echo "fc_mhz = $&fc_mhz"
echo "peaking_db = $&peaking_db"

* Stopband, against the passband
meas ac a4 find rel at=4meg
meas ac a10 find rel at=10meg
meas ac a20 find rel at=20meg
meas ac a30 find rel at=30meg
meas ac a100 find rel at=100meg
meas ac least max rel from=20meg to=100meg
let atten4_db = -a4
let atten10_db = -a10
let atten20_db = -a20
let atten30_db = -a30
let atten100_db = -a100
let floor_db = -least
echo "atten4_db = $&atten4_db"
echo "atten10_db = $&atten10_db"
echo "atten20_db = $&atten20_db"
echo "atten30_db = $&atten30_db"
echo "atten100_db = $&atten100_db"
echo "floor_db = $&floor_db"
.endc
.end

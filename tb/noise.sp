* gursk output noise at code 4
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
alter vsig dc = vr
echo "vref_v = $&vr"

* Integrate 10 Hz to 10 MHz
noise v(vout) vsig dec 20 10 10meg 1
setplot noise2
let vn_uv = 1e6*onoise_total
echo "vn_uv = $&vn_uv"
print all > noise_parts.txt
.endc
.end

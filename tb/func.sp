* gursk from power-up, 100 kHz and 4 MHz tones at code 4
.include spice/gursk.spice

* Supply ramp, 2 us, and code 4
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 pwl(0 0 2u {vdd})
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, two 50 mV tones on vref, 1 kohm, and load
vsig src0 0 dc 1.0
vlow src1 src0 dc 0 sin(0 50m 100k)
vhigh src src1 dc 0 sin(0 50m 4meg)
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1

* Centre the source on the settled vref
op
let vr = v(vref)
alter vsig dc = vr
echo "vref_v = $&vr"

* Start from zero supply, keep the last 20 us
* A 5 ns step over the whole run reads the 4 MHz rejection within 0.15 dB of a 2 ns step at
* tt. The run starts with every node at zero (uic), as the supply does.
tran 5n 70u 50u 5n uic
wrdata func_wave.txt v(src) v(vout)
meas tran vout_avg avg v(vout) from=50u to=70u
echo "vout_avg_v = $&vout_avg"
.endc
.end

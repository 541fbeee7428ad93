* gursk distortion at 200 mVpp, 100 kHz, code 4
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
vsig src0 0 dc 1.0
vtone src src0 dc 0 sin(0 0.1 100k)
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

* Settle 20 us, then keep 10 periods
tran 10n 120u 20u 10n
wrdata thd_wave.txt v(vout)
meas tran vout_max max v(vout)
meas tran vout_min min v(vout)
let swing_mvpp = 1000*(vout_max - vout_min)
echo "swing_mvpp = $&swing_mvpp"
.endc
.end

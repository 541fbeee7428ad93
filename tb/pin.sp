* gursk output pin, impedance and sampling kick-back at code 4
.include spice/gursk.spice

* Supply and code 4
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Source, 1 kohm, and a 2 pF sampling capacitor whose far plate steps by 0.5 V at 2 us
* The step puts 1 pC on the pin, the charge of a 2 pF sampling capacitor that held a level
* 0.5 V away.
vsig src 0 dc 1.0
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout kick 2p
vkick kick 0 dc 0 pulse(0 -0.5 2u 1n 1n 1 2)
itest 0 vout dc 0 ac 1

.control
set num_threads=1
save v(vout) v(vref)

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

* Output impedance, with the load taken off the pin
alter cload = 1e-18
ac dec 20 10k 10meg
meas ac zout1m find vm(vout) at=1meg
meas ac zout100k find vm(vout) at=100k
let zout_1mhz_ohm = zout1m
let zout_100khz_ohm = zout100k
echo "zout_1mhz_ohm = $&zout_1mhz_ohm"
echo "zout_100khz_ohm = $&zout_100khz_ohm"

* Kick-back, settled to a 4096th of the 0.5 V step
alter cload = 2p
option reltol=1e-6 vntol=1e-8 abstol=1e-14
tran 0.2n 4u 0 1n
meas tran vbefore avg v(vout) from=1.5u to=2u
meas tran vlow min v(vout) from=2u to=4u
let deviation = abs(v(vout) - vbefore)
meas tran tsettle when deviation=122u cross=last
let kick_mv = 1000*(vbefore - vlow)
let kick_settle_ns = 1e9*(tsettle - 2u)
echo "kick_mv = $&kick_mv"
echo "kick_settle_ns = $&kick_settle_ns"
.endc
.end

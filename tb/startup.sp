* gursk start-up from fast and slow supply ramps, code 4
.include spice/gursk.spice

* Two copies, 1 us and 50 us ramps
vddf vddf 0 dc {vdd} pwl(0 0 1u {vdd})
vdds vdds 0 dc {vdd} pwl(0 0 50u {vdd})
rs2f vddf sel2f 1k
rs2s vdds sel2s 1k

* Sources on vref, 1 kohm, and loads
vsigf srcf 0 dc 1.0
vsigs srcs 0 dc 1.0
rsrcf srcf vinf 1k
rsrcs srcs vins 1k
xfast vinf voutf vreff 0 0 sel2f vddf 0 gursk
xslow vins vouts vrefs 0 0 sel2s vdds 0 gursk
cloadf voutf 0 2p
cloads vouts 0 2p

.control
set num_threads=1

* Centre the sources on the settled vref
op
let vrf = v(vreff)
let vrs = v(vrefs)
alter vsigf dc = vrf
alter vsigs dc = vrs

* Settle is the last time vout is 5 mV off its final level
* The run starts from zero supply with every node at zero (uic), as a power-up does, without the
* operating point at t = 0 and its slow transient fallback.
tran 20n 160u 0 50n uic
meas tran finalf avg v(voutf) from=150u to=160u
meas tran finals avg v(vouts) from=150u to=160u
let errf = abs(v(voutf) - finalf)
let errs = abs(v(vouts) - finals)
meas tran lastf when errf=5m cross=last
meas tran lasts when errs=5m cross=last
let settle_fast_us = 1e6*(lastf - 1u)
let settle_slow_us = 1e6*(lasts - 50u)
* A copy already inside the band when its ramp ends has settled at zero
if settle_fast_us < 0
  let settle_fast_us = 0
end
if settle_slow_us < 0
  let settle_slow_us = 0
end
let settle_us = settle_fast_us
if settle_slow_us > settle_fast_us
  let settle_us = settle_slow_us
end
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
.endc
.end

* gursk start-up from 1 ms and 10 ms supply ramps, code 4
.include spice/gursk.spice

* Two copies, 1 ms and 10 ms ramps
vddm vddm 0 dc {vdd} pwl(0 0 1m {vdd})
vddt vddt 0 dc {vdd} pwl(0 0 10m {vdd})
rs2m vddm sel2m 1k
rs2t vddt sel2t 1k

* Sources on vref, 1 kohm, and loads
* Each source scales with its supply and reaches vref as the ramp ends. A source held at vref
* from the start drove the input pin above the supply for most of the ramp.
esigm srcm 0 vddm 0 0.33
esigt srct 0 vddt 0 0.33
rsrcm srcm vinm 1k
rsrct srct vint 1k
xms vinm voutm vrefm 0 0 sel2m vddm 0 gursk
xten vint voutt vreft 0 0 sel2t vddt 0 gursk
cloadm voutm 0 2p
cloadt voutt 0 2p

.control
set num_threads=1

* Centre the sources on the settled vref at the end of the ramp
op
let ratiom = v(vrefm)/v(vddm)
let ratiot = v(vreft)/v(vddt)
alter esigm gain = ratiom
alter esigt gain = ratiot

* Settle is the last time vout is 5 mV off its final level
tran 1u 10.16m 0 2u
meas tran finalm avg v(voutm) from=10.15m to=10.16m
meas tran finalt avg v(voutt) from=10.15m to=10.16m
let errm = abs(v(voutm) - finalm)
let errt = abs(v(voutt) - finalt)
meas tran lastm when errm=5m cross=last
meas tran lastt when errt=5m cross=last
meas tran releasem when v(xms.start)=0.5 fall=last
meas tran releaset when v(xten.start)=0.5 fall=last
meas tran release_vdd_1ms find v(vddm) at=releasem
meas tran release_vdd_10ms find v(vddt) at=releaset
let settle_1ms_us = 1e6*(lastm - 1m)
let settle_10ms_us = 1e6*(lastt - 10m)

* A copy already inside the band when its ramp ends has settled at zero
if settle_1ms_us < 0
  let settle_1ms_us = 0
end
if settle_10ms_us < 0
  let settle_10ms_us = 0
end
let ramp_settle_us = settle_1ms_us
if settle_10ms_us > settle_1ms_us
  let ramp_settle_us = settle_10ms_us
end
echo "settle_1ms_us = $&settle_1ms_us"
echo "settle_10ms_us = $&settle_10ms_us"
echo "ramp_settle_us = $&ramp_settle_us"
.endc
.end

* gursk supply current over the eight codes
.include spice/gursk.spice

* Supply ramp, then the codes in turn, 15 us each from 20 us
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vs0 s0 0 pwl(0 0 35u 0 35.01u {vdd} 50u {vdd} 50.01u 0 65u 0 65.01u {vdd} 80u {vdd} 80.01u 0 95u 0 95.01u {vdd} 110u {vdd} 110.01u 0 125u 0 125.01u {vdd})
vs1 s1 0 pwl(0 0 50u 0 50.01u {vdd} 80u {vdd} 80.01u 0 110u 0 110.01u {vdd})
vs2 s2 0 pwl(0 0 80u 0 80.01u {vdd})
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

* Average the last 7 us of each code
tran 20n 140u 0 50n
let idd = -i(vdd)
meas tran i0 avg idd from=28u to=35u
meas tran i1 avg idd from=43u to=50u
meas tran i2 avg idd from=58u to=65u
meas tran i3 avg idd from=73u to=80u
meas tran i4 avg idd from=88u to=95u
meas tran i5 avg idd from=103u to=110u
meas tran i6 avg idd from=118u to=125u
meas tran i7 avg idd from=133u to=140u
let idds = 1e6*vector(8)
let idds[0] = 1e6*i0
let idds[1] = 1e6*i1
let idds[2] = 1e6*i2
let idds[3] = 1e6*i3
let idds[4] = 1e6*i4
let idds[5] = 1e6*i5
let idds[6] = 1e6*i6
let idds[7] = 1e6*i7
let idd_ua = vecmax(idds)
let idd_min_ua = vecmin(idds)
let idd0_ua = idds[0]
let idd7_ua = idds[7]
echo "idd0_ua = $&idd0_ua"
echo "idd7_ua = $&idd7_ua"
echo "idd_min_ua = $&idd_min_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

* gursk supply current at each of the eight codes
.include spice/gursk.spice

* Supply ramp, 2 us, and select pins
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vs0 s0 0 dc 0 pwl(0 0 2u 0)
vs1 s1 0 dc 0 pwl(0 0 2u 0)
vs2 s2 0 dc 0 pwl(0 0 2u 0)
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

* Keep the results in the constant plot
setplot const
let idds = vector(8)
let code = 0
let vsupply = 0

* Centre the source on vref
op
let const.vsupply = v(vdd)
let vr = v(vref)
alter vsig dc = $&vr

* Start each code from power-up and average the supply over 30 to 40 us
while const.code < 8
  let bit0 = const.code - 2*floor(const.code/2)
  let bit1 = floor(const.code/2) - 2*floor(const.code/4)
  let bit2 = floor(const.code/4)
  let level0 = bit0*const.vsupply
  let level1 = bit1*const.vsupply
  let level2 = bit2*const.vsupply
  alter @vs0[pwl] = [ 0 0 2u $&level0 ]
  alter @vs1[pwl] = [ 0 0 2u $&level1 ]
  alter @vs2[pwl] = [ 0 0 2u $&level2 ]
  tran 20n 40u 0 50n
  let idd = -i(vdd)
  meas tran iavg avg idd from=30u to=40u
  let const.idds[const.code] = 1e6*iavg
  let const.code = const.code + 1
end

* Report
setplot const
let idd0_ua = idds[0]
let idd4_ua = idds[4]
let idd7_ua = idds[7]
let idd_min_ua = vecmin(idds)
let idd_ua = vecmax(idds)
echo "idd0_ua = $&idd0_ua"
echo "idd4_ua = $&idd4_ua"
echo "idd7_ua = $&idd7_ua"
echo "idd_min_ua = $&idd_min_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

* gursk cutoff and response at each of the eight codes
.include spice/gursk.spice

* Supply and select pins
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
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

* Keep the results in the constant plot
* Each analysis opens a new plot that hides the vectors of the one before.
setplot const
let fcs = vector(8)
let a30s = vector(8)
let floors = vector(8)
let code = 0
let vsupply = 0

* Centre the source on vref
op
let const.vsupply = v(vdd)
let vr = v(vref)
alter vsig dc = $&vr

* Step through the codes
while const.code < 8
  let bit0 = const.code - 2*floor(const.code/2)
  let bit1 = floor(const.code/2) - 2*floor(const.code/4)
  let bit2 = floor(const.code/4)
  let level0 = bit0*const.vsupply
  let level1 = bit1*const.vsupply
  let level2 = bit2*const.vsupply
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  ac dec 100 1k 120meg
  set response = "codes_loop{$&const.code}.txt"
  wrdata $response v(xdut.vf)
  let resp = db(v(vout))
  meas ac g0 find resp at=10k
  let rel = resp - g0
  meas ac fc when rel=-3 fall=1
  meas ac a30 find rel at=30meg
  meas ac least max rel from=20meg to=100meg
  let const.fcs[const.code] = fc/1e6
  let const.a30s[const.code] = -a30
  let const.floors[const.code] = -least
  let const.code = const.code + 1
end

* Report
setplot const
let fc0_mhz = fcs[0]
let fc1_mhz = fcs[1]
let fc2_mhz = fcs[2]
let fc3_mhz = fcs[3]
let fc4_mhz = fcs[4]
let fc5_mhz = fcs[5]
let fc6_mhz = fcs[6]
let fc7_mhz = fcs[7]
echo "fc0_mhz = $&fc0_mhz"
echo "fc1_mhz = $&fc1_mhz"
echo "fc2_mhz = $&fc2_mhz"
echo "fc3_mhz = $&fc3_mhz"
echo "fc4_mhz = $&fc4_mhz"
echo "fc5_mhz = $&fc5_mhz"
echo "fc6_mhz = $&fc6_mhz"
echo "fc7_mhz = $&fc7_mhz"

* Stopband at the end codes
let atten30_c0_db = a30s[0]
let atten30_c7_db = a30s[7]
let floor_c0_db = floors[0]
let floor_c7_db = floors[7]
echo "atten30_c0_db = $&atten30_c0_db"
echo "atten30_c7_db = $&atten30_c7_db"
echo "floor_c0_db = $&floor_c0_db"
echo "floor_c7_db = $&floor_c7_db"

* Each code must cut off above the one below it
let monotonic = 1
let step = 1
while step < 8
  if fcs[step] <= fcs[step - 1]
    let monotonic = 0
  end
  let step = step + 1
end
let span = fc7_mhz/fc0_mhz
echo "monotonic = $&monotonic"
echo "span = $&span"
.endc
.end

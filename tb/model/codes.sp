* gursk model record, response at the eight codes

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
save v(vdd) v(vref) v(vout) v(vin)
setplot const
let code = 0
let vsupply = 0

* Centre the source on vref
op
let const.vsupply = v(vdd)
let vr = v(vref)
alter vsig dc = $&vr

* Write one response a code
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
  ac dec 50 10k 100meg
  set table = "codes{$&const.code}.txt"
  wrdata $table v(vout) v(vin)
  let const.code = const.code + 1
end
.endc
.end

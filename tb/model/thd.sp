* gursk model record, distortion against input level at 100 kHz, code 4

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
vtone src src0 dc 0 sin(0 0.025 100k)
rsrc src vin 1k
xdut vin vout vref sel0 sel1 sel2 vdd 0 gursk
cload vout 0 2p

.control
set num_threads=1
save v(vref) v(vout)
setplot const
let step = 1
let amplitudes = vector(8)

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = $&vr

* Step the peak from 25 mV to 200 mV, 50 to 400 mVpp
while const.step <= 8
  let peak = 0.025*const.step
  alter @vtone[sin] = [ 0 $&peak 100k ]
  tran 10n 120u 20u 10n
  set wave = "thd{$&const.step}.txt"
  wrdata $wave v(vout)
  let const.step = const.step + 1
end
.endc
.end

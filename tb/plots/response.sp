* gursk response at each of the eight codes, for the datasheet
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
setplot const
let vsupply = 0

* Centre the source on vref
op
let const.vsupply = v(vdd)
let vr = v(vref)
alter vsig dc = $&vr

* Write one response file a code
foreach code 0 1 2 3 4 5 6 7
  let number = $code
  let bit0 = number - 2*floor(number/2)
  let bit1 = floor(number/2) - 2*floor(number/4)
  let bit2 = floor(number/4)
  let level0 = bit0*const.vsupply
  let level1 = bit1*const.vsupply
  let level2 = bit2*const.vsupply
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  ac dec 50 10k 100meg
  let gain_db = db(v(vout))
  wrdata response_code{$code}.txt gain_db
end

* Output noise density at code 4
alter vs0 dc = 0
alter vs1 dc = 0
let level2 = const.vsupply
alter vs2 dc = $&level2
noise v(vout) vsig dec 20 10 10meg
setplot previous
let density = onoise_spectrum
wrdata noise_code4.txt density
echo "codes_written = 8"
.endc
.end

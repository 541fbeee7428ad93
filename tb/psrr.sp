* gursk supply rejection at 100 kHz, code 4
.include spice/gursk.spice

* Supply and code 4
vdd vdd 0 dc {vdd} ac 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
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
setplot const
let signal_gain = 0
let supply_gain = 0

* Centre the source on vref
op
let vr = v(vref)
alter vsig dc = vr

* Signal gain
ac lin 1 100k 100k
let const.signal_gain = mag(v(vout)/v(vin))

* Supply gain
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let const.supply_gain = mag(v(vout))

setplot const
let psrr_db = 20*log10(signal_gain/supply_gain)
let psrr_out_db = -20*log10(supply_gain)
echo "psrr_out_db = $&psrr_out_db"
echo "psrr_db = $&psrr_db"
.endc
.end

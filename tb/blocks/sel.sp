* gursk select inverter levels
.include spice/gursk_sel.spice

vdd vdd 0 {vdd}
vs0 sel0 0 0
vs1 sel1 0 {vdd}
vs2 sel2 0 0
xdut sel0 sel1 sel2 en0 en1 en2 vdd 0 gursk_sel
cl0 en0 0 100f
cl1 en1 0 100f
cl2 en2 0 100f

.control
set num_threads=1
op
let low_v = v(en0)
let high_v = v(en1)
let idd_na = -1e9*i(vdd)
echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "idd_na = $&idd_na"
.endc
.end

* gursk follower block bench
.include spice/gursk_buf.spice

vdd vdd 0 {vdd}

* Unit line from a bench diode, PTAT current
bbp vbp 0 i=0.6u*(temper+273.15)/300.15
xbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u

* Gate at the gain stage's output level, output loaded as in the filter
vin in 0 dc 1.32 ac 1
xdut in out vbp vdd 0 gursk_buf
cload out 0 2.4p
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
op
let vout_v = v(out)
let idd_ua = -1e6*i(vdd)
let headroom_v = v(vdd) - v(out)
echo "vout_v = $&vout_v"
echo "headroom_v = $&headroom_v"
echo "idd_ua = $&idd_ua"

* Follower gain
ac lin 1 10k 10k
let a_f = mag(v(out))
echo "a_f = $&a_f"

* Output resistance, from a test current
alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let ro_ohm = mag(v(out))

echo "ro_ohm = $&ro_ohm"
.endc
.end

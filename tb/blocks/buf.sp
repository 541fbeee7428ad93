* gursk follower block bench
.include spice/gursk_gain.spice
.include spice/gursk_buf.spice

vdd vdd 0 {vdd}

* Unit line and vref from bench diodes, PTAT currents
bbp vbp 0 i=0.6u*(temper+273.15)/300.15
xbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
bref vdd vr i=4.2u*(temper+273.15)/300.15
xref vr vr 0 0 sg13_hv_nmos w=1.5u l=4u
cref vr 0 1u

* Gain stage at the input's positive peak drives the follower, loaded as in the filter
vin in vr dc 0.1
xgain in gout vdd 0 gursk_gain
vac gate gout dc 0 ac 1
xdut gate out vbp vdd 0 gursk_buf
cload out 0 2.4p
iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* Levels at the positive peak
op
let vout_v = v(out)
let headroom_v = v(vdd) - v(out)
let idd_ua = -1e6*i(vdd)
echo "vout_v = $&vout_v"
echo "headroom_v = $&headroom_v"
echo "idd_ua = $&idd_ua"

* Follower gain at the peak
ac lin 1 10k 10k
let af_peak = mag(v(out)/v(gate))
echo "af_peak = $&af_peak"

* Output resistance, from a test current
alter @vac[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let ro_ohm = mag(v(out))
echo "ro_ohm = $&ro_ohm"
.endc
.end

* gursk gain stage, low-frequency gain at its ports
.include spice/gursk_gain.spice
.include spice/gursk_buf.spice

vdd vdd 0 {vdd}

* Input level from a copy of the vref diode, PTAT current
bref vdd vr i=4.2u*(temper+273.15)/300.15
xref vr vr 0 0 sg13_hv_nmos w=1.5u l=4u
cref vr 0 1u
vin in vr dc 0 ac 1

* Stage, loaded by the follower
xdut in out vdd 0 gursk_gain
ibp vbp 0 0.6u
xbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
xbuf out vout vbp vdd 0 gursk_buf
cload vout 0 2p

.control
set num_threads=1
echo "gain_k: operating point"
op
echo "gain_k: gain at 10 kHz"
ac lin 1 10k 10k
let kp = mag(v(out))
echo "kp = $&kp"
.endc
.end

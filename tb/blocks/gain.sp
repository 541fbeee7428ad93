* gursk gain stage block bench
.include spice/gursk_gain.spice
.include spice/gursk_buf.spice

vdd vdd 0 {vdd}

* Input level from a copy of the vref diode, PTAT current
bref vdd vr i=4.2u*(temper+273.15)/300.15
xref vr vr 0 0 sg13_hv_nmos w=1.5u l=4u
* Short the diode's own noise, which is the bench's and not the stage's
cref vr 0 1u
vin in vr dc 0 ac 1 sin(0 0.1 100k)

* Stage, loaded by the follower
xdut in out vdd 0 gursk_gain
ibp vbp 0 0.6u
xbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
xbuf out vout vbp vdd 0 gursk_buf
cload vout 0 2p

.control
set num_threads=1
op
let vout_dc = v(out)
let vref_v = v(vr)
let idd_ua = -1e6*i(vdd)
echo "vref_v = $&vref_v"
echo "vout_dc = $&vout_dc"
echo "idd_ua = $&idd_ua"

* Gain, bandwidth, input capacitance
ac dec 50 1k 1g
let g = mag(v(out))
meas ac kp find g at=10k
let gn = g/kp
meas ac f3 when gn=0.7071
let f3db_mhz = f3/1e6
let yin = -i(vin)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_f find cin at=1meg
let cin_pf = cin_f*1e12
let af = mag(v(vout)/v(out))
meas ac a_f find af at=10k
let ktot = kp*a_f
echo "kp = $&kp"
echo "a_f = $&a_f"
echo "k_total = $&ktot"
echo "f3db_mhz = $&f3db_mhz"
echo "cin_pf = $&cin_pf"

* Input noise
noise v(out) vin lin 1 100k 100k
let vn_nv = 1e9*inoise_spectrum
echo "vn_nv = $&vn_nv"
noise v(out) vin lin 1 1k 1k
let vn1k_nv = 1e9*inoise_spectrum
echo "vn1k_nv = $&vn1k_nv"

* Distortion at 200 mVpp, 100 kHz
tran 20n 120u 20u
fourier 100k v(out)
.endc
.end

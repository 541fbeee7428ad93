* gursk model fit, gain stage and follower

* Supply and bias
vdd vdd 0 {vdd}
xbias vbp start vdd 0 gursk_bias
xref vref vbn vbpr vbp start vdd 0 gursk_ref

* Input at the reference level
vin in inx dc 0 ac 1
bin inx 0 v=v(vref)

* Gain stage into the follower
xgain in gout vdd 0 gursk_gain
xbuf gout vout vbp vdd 0 gursk_buf

* Holds and test currents
* A 1 F capacitor behind a switchable resistor holds a node at AC without moving its level.
rhg gout hg 1e12
vhg hg hgx 0
chg hgx 0 1
rho vout ho 1e12
vho ho hox 0
cho hox 0 1
ig 0 gout dc 0 ac 0
io 0 vout dc 0 ac 0

.control
set num_threads=1
save v(vref) v(gout) v(vout) i(vin) i(vho)

* Levels
op
let vref_v = v(vref)
let gout_v = v(gout)
let vout_v = v(vout)
echo "vref_v = $&vref_v"
echo "gout_v = $&gout_v"
echo "vout_v = $&vout_v"

* Driven input, output held
alter @rho[resistance] = 1e-3
ac dec 10 10k 100meg
wrdata amp_drive.txt v(gout) i(vin) i(vho)

* Current into the stage's output, input and output held
alter @vin[acmag] = 0
alter @ig[acmag] = 1
ac dec 10 10k 100meg
wrdata amp_gout.txt v(gout) i(vho)

* Current into the follower's output, its gate held
alter @ig[acmag] = 0
alter @io[acmag] = 1
alter @rho[resistance] = 1e12
alter @rhg[resistance] = 1e-3
ac dec 10 10k 100meg
wrdata amp_vout.txt v(vout)

* Large-signal transfer, both outputs open
alter @rhg[resistance] = 1e12
dc vin -0.3 0.3 0.005
wrdata amp_dc.txt v(gout) v(vout)
.endc
.end

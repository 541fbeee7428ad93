gursk_bias block testbench
.include spice/gursk_bias.spice

* Ramp the supplies
* Both ramps start at 1 us. The fast one ends at 2 us, the slow one at 51 us. Loads have their
* own sources at the same voltage, so that the block's supply current is read alone.
.param tfast_end=2u
.param tslow_end=51u
vfast vddf 0 pwl(0 0 1u 0 {tfast_end} {vdd})
vfast_load vddf_load 0 pwl(0 0 1u 0 {tfast_end} {vdd})
vslow vdds 0 pwl(0 0 1u 0 {tslow_end} {vdd})
vslow_load vdds_load 0 pwl(0 0 1u 0 {tslow_end} {vdd})

* Load each vbp
* vbp carries 4 pF to vdd (110 unit gates) and one unit source whose drain sits at vref.
xfast vbpf startf vddf 0 gursk_bias
cloadf vbpf vddf 4p
xunitf unitf vbpf vddf_load vddf_load sg13_hv_pmos w=1u l=10u
vunitf unitf 0 1.1
cstartf startf 0 20f

xslow vbps starts vdds 0 gursk_bias
cloads vbps vdds 4p
xunits units vbps vdds_load vdds_load sg13_hv_pmos w=1u l=10u
vunits units 0 1.1
cstarts starts 0 20f

* Steady copy for operating point, filter and noise
* The core has a zero-current state, so its operating point is seeded near the running one.
vdc vddn 0 {vdd}
xnoise vbpn startn vddn 0 gursk_bias
cloadn vbpn vddn 4p
xunitn unitn vbpn vddn vddn sg13_hv_pmos w=1u l=10u
vunitn unitn 0 1.1
.nodeset v(xnoise.nd)=0.85 v(xnoise.sx)=0

* Inject a test current into vbr
iprobe vddn xnoise.vbr dc 0 ac 1

* Read the unit current as a voltage, 1 V per uA
hsense iunit 0 vunitn 1e6

* Feed an fres Mp2 from one unit
xunitg mp2s vbpn vddn vddn sg13_hv_pmos w=1u l=10u
xmp2 mp2s mp2d mp2d mp2s sg13_hv_pmos w=80u l=0.5u ng=8
vmp2 mp2d 0 1.0

* Copy R_B at the core's drop
vrb rbp 0 0.1
xrb rbp 0 0 rppd w=1u l=53.2u b=9

.control
set num_threads=1
option method=gear reltol=1e-4

* Check the tracking of Mp2's gm against ln(K)/R_B
echo "bias: operating point"
op
let rb = 0.1/abs(i(vrb))
let gm_mp2 = @n.xmp2.nsg13_hv_pmos[gm]
let gm_unit = @n.xunitn.nsg13_hv_pmos[gm]
let iu_op = abs(i(vunitn))
let vdd_dc = v(vddn)
let gm_track = gm_mp2*rb/ln(8)
let iu_op_ua = iu_op*1e6
let rb_kohm = rb/1e3
let gm_mp2_us = gm_mp2*1e6
echo "iu_op_ua = $&iu_op_ua"
echo "rb_kohm = $&rb_kohm"
echo "gm_mp2_us = $&gm_mp2_us"
echo "gm_track = $&gm_track"
set rbval = "$&rb"
set gmunit = "$&gm_unit"
set vddval = "$&vdd_dc"

* Find the corner of the vbp filter
echo "bias: filter response"
ac dec 50 10 10meg
let hfilt = abs(v(vbpn)/v(xnoise.vbr))
let hdc = hfilt[0]
let h3db = hdc/sqrt(2)
meas ac filter_corner when hfilt=$&h3db fall=1
let filter_khz = filter_corner/1e3
echo "filter_khz = $&filter_khz"

* Integrate the unit current noise
* Points 40 and 80 of the sweep are 1 kHz and 100 kHz.
echo "bias: unit current noise"
noise v(iunit) iprobe dec 20 10 10meg
setplot noise1
let in_1k = onoise_spectrum[40]*1e6
let in_100k = onoise_spectrum[80]*1e6
let f_1k = frequency[40]
let f_100k = frequency[80]
echo "noise read at $&f_1k and $&f_100k Hz"
echo "iu_noise_1k_pa = $&in_1k"
echo "iu_noise_100k_pa = $&in_100k"
setplot noise2
let in_total = onoise_total*1e3
echo "iu_noise_na = $&in_total"

* Integrate the noise on vbp
* The second noise run leaves its results in plots noise3 and noise4. Only the share through
* vbp is common to every unit, so it is printed on its own.
echo "bias: vbp noise"
noise v(vddn,vbpn) iprobe dec 20 10 10meg
setplot noise3
let vn_1k = onoise_spectrum[40]*1e9
let vn_100k = onoise_spectrum[80]*1e9
echo "vbp_noise_1k_nv = $&vn_1k"
echo "vbp_noise_100k_nv = $&vn_100k"
setplot noise4
let vn_total = onoise_total*1e6
let iu_vbp_noise = onoise_total*$gmunit*1e9
echo "vbp_noise_uv = $&vn_total"
echo "iu_vbp_noise_na = $&iu_vbp_noise"

* Step the supply by 100 mV either side
echo "bias: line sensitivity"
let vlo = $vddval - 0.1
let vhi = $vddval + 0.1
dc vdc $&vlo $&vhi 0.1
let iu_dc = abs(i(vunitn))
let iu_low_ua = iu_dc[0]*1e6
let iu_high_ua = iu_dc[2]*1e6
let line_pct_per_v = (iu_dc[2]/iu_dc[0]-1)*100/0.2
echo "iu_low_ua = $&iu_low_ua"
echo "iu_high_ua = $&iu_high_ua"
echo "line_pct_per_v = $&line_pct_per_v"

* Power up from both ramps
echo "bias: supply ramps"
tran 20n 150u
let iuf = abs(i(vunitf))
let ius = abs(i(vunits))
let drop_rb = v(vddf)-v(xfast.nr)
let vsg_f = v(vddf)-v(vbpf)
let half = v(vddf)[length(v(vddf))-1]/2
meas tran iu_final find iuf at=149u
meas tran ius_final find ius at=149u
meas tran vrb_f find drop_rb at=149u
meas tran idd_f avg i(vfast) from=130u to=149u
meas tran vbp_f find vsg_f at=149u
meas tran startf_end find v(startf) at=149u
meas tran starts_end find v(starts) at=149u
meas tran tstart_f when v(startf)=$&half fall=last
meas tran tstart_s when v(starts)=$&half fall=last

* Time the unit current into 0.5% of its final value
* A negative settling time means that the current was within 0.5% before the ramp ended.
let errf = abs(iuf/iu_final-1)
let errs = abs(ius/ius_final-1)
meas tran tset_f when errf=0.005 fall=last
meas tran tset_s when errs=0.005 fall=last
meas tran jump_f max errf from=$&tstart_f to=149u
meas tran jump_s max errs from=$&tstart_s to=149u

* Print the power-up figures
let icore_ua = vrb_f/$rbval*1e6
let iu_ua = iu_final*1e6
let ius_ua = ius_final*1e6
let idd_ua = -idd_f*1e6
let vsg_vbp = vbp_f
let start_release_fast_us = (tstart_f-2u)*1e6
let start_release_slow_us = (tstart_s-51u)*1e6
let settle_fast_us = (tset_f-2u)*1e6
let settle_slow_us = (tset_s-51u)*1e6
let release_step_fast_pct = jump_f*100
let release_step_slow_pct = jump_s*100
let start_low_fast = startf_end
let start_low_slow = starts_end
echo "icore_ua = $&icore_ua"
echo "iu_ua = $&iu_ua"
echo "iu_slow_ua = $&ius_ua"
echo "vsg_vbp = $&vsg_vbp"
echo "idd_ua = $&idd_ua"
echo "start_release_fast_us = $&start_release_fast_us"
echo "start_release_slow_us = $&start_release_slow_us"
echo "start_low_fast = $&start_low_fast"
echo "start_low_slow = $&start_low_slow"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "release_step_fast_pct = $&release_step_fast_pct"
echo "release_step_slow_pct = $&release_step_slow_pct"
.endc
.end

* gursk_fres block testbench

.include ../../spice/gursk_fres.spice

Vdd vdd 0 {vdd}

* Bias vbp from a unit diode and vbn from a branch B replica
* The 1 uF caps stand in for the line filters. They keep both lines quiet in
* the AC and noise runs, which leaves only the resistor's own noise.
XMB vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
Bbp vbp 0 I=0.6u*(temper+273.15)/300.15
Cbp vbp vdd 1u
XRP1 rep vbp vdd vdd sg13_hv_pmos w=1u l=10u
XRP2 vbn vbn rep rep sg13_hv_pmos w=80u l=0.5u ng=8
XRN3 vbn vbn 0 0 sg13_hv_nmos w=6u l=10u
Cbn vbn 0 1u

* Set the signal level and read the temperature
XMR vref vref 0 0 sg13_hv_nmos w=1.5u l=4u
Bref vdd vref I=4.2u*(temper+273.15)/300.15
Btk tkelvin 0 V=temper+273.15

* Drive the select lines
Ve0 en0 0 0
Ve1 en1 0 0
Ve2 en2 0 0

* Hold both terminals at vref
XR ta tb vbp vbn en0 en1 en2 vdd 0 gursk_fres
Va ta 0 1.0 ac 0
Vb tb 0 1.0 ac 1
Hn inoise 0 Vb 1

* Leave b open for the offset
XO oa ob vbp vbn en0 en1 en2 vdd 0 gursk_fres
Voa oa 0 1.0

.control
set num_threads=1
echo "fres_block: operating point"
op
let vd = v(vdd)
let vr = v(vref)
echo "vref_v = $&vr"
echo "vbp_v = $&v(vbp)"
echo "vbn_v = $&v(vbn)"

* Centre both resistors on vref
alter va dc = $&vr
alter vb dc = $&vr
alter voa dc = $&vr

* Keep the results in the constant plot
* Each analysis opens a new plot that hides the vectors of the one before.
setplot const
let vdd_v = op1.vd
let code = 0
let r_kohm = vector(8)
let r_shunt_kohm = vector(8)
let r_1m_kohm = vector(8)
let mid_v = vector(8)
let margin = vector(8)
let imbalance = vector(8)
let offset = vector(8)
let loss = vector(8)
let gmid = vector(8)
let gm2 = vector(8)
let gm1_ratio = vector(8)
let vdsat3_v = vector(8)
let cterm_ff = vector(8)
let in10k = 0
let in1m = 0
let kt = 0
let unit_na = 0
let off_dump_na = 0
let off_switch_pa = 0
let off_mp2_na = 0
let leak_mid_pa = 0
let drop_mp1_mv = 0
let drop_mp2_mv = 0
let group_mp1_pct = 0
let group_mn3_pct = 0
let group_mp2_pct = 0

* Step through the eight codes
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let e0 = bit0*vdd_v
  let e1 = bit1*vdd_v
  let e2 = bit2*vdd_v
  alter ve0 dc = $&e0
  alter ve1 dc = $&e1
  alter ve2 dc = $&e2
  echo "fres_block: code $&const.code"

  op
  let id1 = @n.xr.xpa1.nsg13_hv_pmos[ids]
  let id3 = @n.xr.xna1.nsg13_hv_nmos[ids]
  let gds1 = @n.xr.xpa1.nsg13_hv_pmos[gds]
  let gds3 = @n.xr.xna1.nsg13_hv_nmos[gds]
  let g2 = @n.xr.xda1.nsg13_hv_pmos[gm]
  let id2 = @n.xr.xda1.nsg13_hv_pmos[ids]
  let vdsat3 = @n.xr.xna1.nsg13_hv_nmos[vdss]
  let const.mid_v[const.code] = v(xr.mid)
  let const.margin[const.code] = v(xr.mid) - 0.1 - vdsat3
  let const.imbalance[const.code] = 100*(id1 - id3)/id1
  let const.offset[const.code] = 1000*(v(ob) - v(oa))
  let const.loss[const.code] = 100*8*(gds1 + gds3)/g2
  let const.gmid[const.code] = g2/id2
  let const.gm2[const.code] = 1e6*g2
  let const.gm1_ratio[const.code] = @n.xr.xpa1.nsg13_hv_pmos[gm]/g2
  let const.vdsat3_v[const.code] = vdsat3

  ac lin 1 10k 10k
  * Take R from the current that reaches a, and the shunt from the current into b
  let const.r_kohm[const.code] = 1e-3/mag(i(va))
  let const.r_shunt_kohm[const.code] = 1e-3/mag(i(vb))
  ac lin 1 1meg 1meg
  let const.r_1m_kohm[const.code] = 1e-3/mag(i(va))

  * Drive a alone for the capacitance the terminal sees
  alter @va[acmag] = 1
  alter @vb[acmag] = 0
  ac lin 1 1meg 1meg
  let const.cterm_ff[const.code] = 1e15*imag(-i(va))/(2*pi*1e6)
  alter @va[acmag] = 0
  alter @vb[acmag] = 1

  let const.code = const.code + 1
end

* Check the off groups at code 0
alter ve0 dc = 0
alter ve1 dc = 0
alter ve2 dc = 0
echo "fres_block: off groups at code 0"
op
* An off unit's Mp1 feeds its own Mn3 through mid, so only their difference reaches the ladder
let const.off_dump_na[0] = 1e9*abs(@n.xr.xpa12.nsg13_hv_pmos[ids] - @n.xr.xna12.nsg13_hv_nmos[ids])
let const.off_switch_pa[0] = 1e12*abs(@n.xr.xspa12.nsg13_hv_nmos[ids])
let const.off_mp2_na[0] = 1e9*abs(@n.xr.xda12.nsg13_hv_pmos[ids])
let const.leak_mid_pa[0] = 1e12*abs(@n.xr.xsda12.nsg13_hv_nmos[ids])

* Check the switched units at code 7
alter ve0 dc = $&vdd_v
alter ve1 dc = $&vdd_v
alter ve2 dc = $&vdd_v
echo "fres_block: switched units at code 7"
op
let const.unit_na[0] = 1e9*abs(@n.xr.xpa1.nsg13_hv_pmos[ids])

* Read the drops across a switched unit's switches
let const.drop_mp1_mv[0] = 1000*(v(xr.pda12) - v(ta))
let const.drop_mp2_mv[0] = 1000*(v(xr.dda12) - v(xr.mid))

* Compare a switched unit with an always-on one
let const.group_mp1_pct[0] = 100*(@n.xr.xpa12.nsg13_hv_pmos[ids]/@n.xr.xpa1.nsg13_hv_pmos[ids] - 1)
let const.group_mn3_pct[0] = 100*(@n.xr.xna12.nsg13_hv_nmos[ids]/@n.xr.xna1.nsg13_hv_nmos[ids] - 1)
let const.group_mp2_pct[0] = 100*(@n.xr.xda12.nsg13_hv_pmos[ids]/@n.xr.xda1.nsg13_hv_pmos[ids] - 1)

* Take the noise current at code 4
alter ve0 dc = 0
alter ve1 dc = 0
alter ve2 dc = $&vdd_v
echo "fres_block: noise at code 4"
op
let const.kt[0] = 1.380649e-23*v(tkelvin)
noise v(inoise) va lin 2 10k 1meg
setplot previous
let const.in10k[0] = onoise_spectrum[0]
let const.in1m[0] = onoise_spectrum[1]
setplot const

* Print the figures
echo "fres_block: results"
let r0 = r_kohm[0]
let r1 = r_kohm[1]
let r2 = r_kohm[2]
let r3 = r_kohm[3]
let r4 = r_kohm[4]
let r5 = r_kohm[5]
let r6 = r_kohm[6]
let r7 = r_kohm[7]
echo "r0_kohm = $&r0"
echo "r1_kohm = $&r1"
echo "r2_kohm = $&r2"
echo "r3_kohm = $&r3"
echo "r4_kohm = $&r4"
echo "r5_kohm = $&r5"
echo "r6_kohm = $&r6"
echo "r7_kohm = $&r7"
let span = r0/r7
echo "span = $&span"
let r4_gm = r4*1e-3*9*gm2[4]/2
echo "r4_vs_gm = $&r4_gm"
let rs4 = r_shunt_kohm[4]
echo "r4_shunt_kohm = $&rs4"
let r4m = r_1m_kohm[4]
let r7m = r_1m_kohm[7]
echo "r4_1mhz_kohm = $&r4m"
echo "r7_1mhz_kohm = $&r7m"
let mid0 = mid_v[0]
let mid4 = mid_v[4]
let mid7 = mid_v[7]
echo "mid0_v = $&mid0"
echo "mid4_v = $&mid4"
echo "mid7_v = $&mid7"
let margin_v = vecmin(margin)
echo "margin_v = $&margin_v"
let imbalance_pct = vecmax(abs(imbalance))
echo "imbalance_pct = $&imbalance_pct"
let offset_mv = vecmax(abs(offset))
echo "offset_mv = $&offset_mv"
let loss_pct = vecmax(loss)
echo "loss_pct = $&loss_pct"
let gmid2 = gmid[4]
echo "gmid2 = $&gmid2"
let gm2_us = gm2[4]
echo "gm2_us = $&gm2_us"
let gm1_gm2 = vecmax(gm1_ratio)
echo "gm1_gm2 = $&gm1_gm2"
let vdsat3 = vecmax(vdsat3_v)
echo "vdsat3_v = $&vdsat3"
let in_pa_10k = 1e12*in10k
let in_pa_1m = 1e12*in1m
echo "in_pa_10k = $&in_pa_10k"
echo "in_pa_1m = $&in_pa_1m"
let rn_kohm = 1e-3*4*kt/(in1m*in1m)
echo "rn_kohm = $&rn_kohm"
let excess = 1e3*r4*in1m*in1m/(4*kt)
echo "noise_excess = $&excess"
let cterm0_ff = cterm_ff[0]
let cterm7_ff = cterm_ff[7]
echo "cterm0_ff = $&cterm0_ff"
echo "cterm7_ff = $&cterm7_ff"
echo "off_dump_na = $&off_dump_na"
echo "off_switch_pa = $&off_switch_pa"
echo "off_mp2_na = $&off_mp2_na"
let off_leak_pct = 100*(off_dump_na + off_mp2_na + 1e-3*off_switch_pa)/unit_na
echo "off_leak_pct = $&off_leak_pct"
echo "leak_mid_pa = $&leak_mid_pa"
echo "drop_mp1_mv = $&drop_mp1_mv"
echo "drop_mp2_mv = $&drop_mp2_mv"
echo "group_mp1_pct = $&group_mp1_pct"
echo "group_mn3_pct = $&group_mn3_pct"
echo "group_mp2_pct = $&group_mp2_pct"
.endc

.end

* gursk model fit, floating resistor at the eight codes

* Supply and select pins
vdd vdd 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 {vdd}
rs0 s0 sel0 1k
rs1 s1 sel1 1k
rs2 s2 sel2 1k

* Bias, reference and select logic of the filter
xbias vbp start vdd 0 gursk_bias
xref vref vbn vbpr vbp start vdd 0 gursk_ref
xsel sel0 sel1 sel2 en0 en1 en2 vdd 0 gursk_sel
iref 0 vref dc 0 ac 0

* R1 under test, terminals held at vref
* R2 loads the bias lines as in the filter.
xr1 ta tb vbpr vbn en0 en1 en2 vdd 0 gursk_fres
xr2 tc td vbpr vbn en0 en1 en2 vdd 0 gursk_fres
va ta tax dc 0 ac 1 sin(0 0 100k)
vb tb tbx dc 0 ac 0 sin(0 0 100k)
vqa tax tay dc 0 sin(0 0 100k 0 0 90)
vqb tbx tby dc 0 sin(0 0 100k 0 0 90)
bta tay 0 v=v(vref)
btb tby 0 v=v(vref)
vc tc tcx dc 0 ac 0 sin(0 0 100k)
vd td tdx dc 0 ac 0 sin(0 0 100k)
btc tcx 0 v=v(vref)
btd tdx 0 v=v(vref)

.control
set num_threads=1
save v(vdd) v(vref) i(va) i(vb) i(vc) i(vd)

* Keep the loop state in the constant plot
setplot const
let code = 0
let vsupply = 0

* Levels and vref's output impedance at code 4
op
let const.vsupply = v(vdd)
let vref_v = v(vref)
echo "vref_v = $&vref_v"
alter @va[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 10k 10k
let rref_kohm = mag(v(vref))/1000
echo "rref_kohm = $&rref_kohm"
alter @iref[acmag] = 0
alter @va[acmag] = 1

* Terminal currents with a driven, b held, at each code
while const.code < 8
  let bit0 = const.code - 2*floor(const.code/2)
  let bit1 = floor(const.code/2) - 2*floor(const.code/4)
  let bit2 = floor(const.code/4)
  let level0 = bit0*const.vsupply
  let level1 = bit1*const.vsupply
  let level2 = bit2*const.vsupply
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  ac dec 10 10k 100meg
  set table = "fres_ac{$&const.code}.txt"
  wrdata $table i(va) i(vb)
  let const.code = const.code + 1
end

* Common-mode currents at code 4, every terminal of both resistors driven
* The shared bias lines carry what the terminals couple onto them.
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = $&const.vsupply
alter @vb[acmag] = 1
alter @vc[acmag] = 1
alter @vd[acmag] = 1
ac dec 10 100 10meg
wrdata fres_cm.txt i(va) i(vb) i(vc) i(vd)
alter @vb[acmag] = 0
alter @vc[acmag] = 0
alter @vd[acmag] = 0

* Second-order common-mode current at code 4, 100 mV peak at 100 kHz
alter @va[sin] = [ 0 0.1 100k ]
alter @vb[sin] = [ 0 0.1 100k ]
alter @vc[sin] = [ 0 0.1 100k ]
alter @vd[sin] = [ 0 0.1 100k ]
tran 50n 120u 20u 50n
wrdata fres_tran.txt i(va) i(vb) i(vc) i(vd)

* Add 10 mV across R1 in quadrature, for its conductance against the common level
alter @vqa[sin] = [ 0 5m 100k 0 0 90 ]
alter @vqb[sin] = [ 0 -5m 100k 0 0 90 ]
tran 50n 120u 20u 50n
wrdata fres_cross.txt i(vb)
alter @vqa[sin] = [ 0 0 100k 0 0 90 ]
alter @vqb[sin] = [ 0 0 100k 0 0 90 ]
alter @va[sin] = [ 0 0 100k ]
alter @vb[sin] = [ 0 0 100k ]
alter @vc[sin] = [ 0 0 100k ]
alter @vd[sin] = [ 0 0 100k ]

* Conductance at code 4 against a common level held 50 mV off
foreach level -0.05 0.05
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level
  alter vd dc = $level
  ac lin 1 10k 10k
  set table = "fres_level{$level}.txt"
  wrdata $table i(va) i(vb)
end
alter va dc = 0
alter vb dc = 0
alter vc dc = 0
alter vd dc = 0

* Large-signal current at code 4, a swept against b
dc va -0.3 0.3 0.005
wrdata fres_dc.txt i(va) i(vb)
.endc
.end

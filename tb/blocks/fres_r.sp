* gursk_fres resistance at code 4

.include ../../spice/gursk_fres.spice

Vdd vdd 0 {vdd}

* Bias vbp from a unit diode and vbn from a branch B replica
XMB vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u
Bbp vbp 0 I=0.6u*(temper+273.15)/300.15
Cbp vbp vdd 1u
XRP1 rep vbp vdd vdd sg13_hv_pmos w=1u l=10u
XRP2 vbn vbn rep rep sg13_hv_pmos w=80u l=0.5u ng=8
XRN3 vbn vbn 0 0 sg13_hv_nmos w=6u l=10u
Cbn vbn 0 1u

* Select code 4
Ve0 en0 0 0
Ve1 en1 0 0
Ve2 en2 0 {vdd}

* Hold both terminals at 1.0 V and drive b
XR ta tb vbp vbn en0 en1 en2 vdd 0 gursk_fres
Va ta 0 1.0 ac 0
Vb tb 0 1.0 ac 1

.control
set num_threads=1
echo "fres_r: operating point"
op
echo "fres_r: 10 kHz"
ac lin 1 10k 10k

* Take R from the current that reaches a
let r4 = 1e-3/mag(i(va))
echo "r4_kohm = $&r4"
.endc

.end

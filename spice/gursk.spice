* gursk filter top level
.subckt gursk vin vout vref sel0 sel1 sel2 vdd vss

* Bias, reference and code select
xbias vbp start vdd vss gursk_bias
xref vref vbn vbpr vbp start vdd vss gursk_ref
xsel sel0 sel1 sel2 en0 en0b en1 en1b en2 en2b vdd vss gursk_sel

* Floating resistors R1 and R2
xr1 vin n1 vbpr vbn en0 en0b en1 en1b en2 en2b vdd vss gursk_fres
xr2 n1 n2 vbpr vbn en0 en0b en1 en1b en2 en2b vdd vss gursk_fres

* Gain stage and follower
xgain n2 gout vdd vss gursk_gain
xbuf gout vout vbp vdd vss gursk_buf

* C1, feedback capacitor, 3 x 2.17 pF
* Bottom plates sit on vout, which the follower drives.
xc1a n1 vout cap_cmim w=38u l=38u
xc1b n1 vout cap_cmim w=38u l=38u
xc1c n1 vout cap_cmim w=38u l=38u

* C2, 3 x 2.17 pF to vss
xc2a n2 vss cap_cmim w=38u l=38u
xc2b n2 vss cap_cmim w=38u l=38u
xc2c n2 vss cap_cmim w=38u l=38u

* Wire and plate loads, estimated
* 50 fF on n1 and n2 for the runs to the capacitor array, and 0.3 pF of C1's bottom plate to substrate on vout.
cwn1 n1 vss 50f
cwn2 n2 vss 50f
cwvout vout vss 0.3p
cwgout gout vss 30f
.ends gursk

* gursk filter top level
.subckt gursk vin vout vref sel0 sel1 sel2 vdd vss

* Bias, reference and code select
xbias vbp start vdd vss gursk_bias
xref vref vbn vbpr vbp start vdd vss gursk_ref
xsel sel0 sel1 sel2 en0 en1 en2 vdd vss gursk_sel

* Floating resistors R1 and R2
xr1 vin n1 vbpr vbn en0 en1 en2 vdd vss gursk_fres
xr2 n1 n2 vbpr vbn en0 en1 en2 vdd vss gursk_fres

* Gain stage and follower
xgain n2 gout vdd vss gursk_gain
xbuf gout vout vbp vdd vss gursk_buf

* C1, feedback capacitor, 4 x 2.5 pF
* Bottom plates sit on vout, which the follower drives. C1 is 6% larger than C2 to set the
* pole Q to 0.707 against the device capacitance of the resistors and the gain stage on n1
* and n2, which a plain equal-component section would leave at about 0.66.
xc1a n1 vout cap_cmim w=40.9u l=40.9u
xc1b n1 vout cap_cmim w=40.9u l=40.9u
xc1c n1 vout cap_cmim w=40.9u l=40.9u
xc1d n1 vout cap_cmim w=40.9u l=40.9u

* C2, 4 x 2.37 pF to vss
xc2a n2 vss cap_cmim w=39.7u l=39.7u
xc2b n2 vss cap_cmim w=39.7u l=39.7u
xc2c n2 vss cap_cmim w=39.7u l=39.7u
xc2d n2 vss cap_cmim w=39.7u l=39.7u

* Resistor terminal wells, estimated
* Each side of a drawn resistor holds its Mp2 in twelve n-wells on its terminal, 1326 um2
* with 515 um of edge in all. Neither the extraction nor the MOS model carries that junction.
* The kit's n-well to substrate diode figures give 0.24 pF at the terminals' 1.1 V. A fixed
* capacitor stands in, because the diode's model stopped the 1 ms ramp bench at tt.
cwr1a vin vss 0.24p
cwr1b n1 vss 0.24p
cwr2a n1 vss 0.24p
cwr2b n2 vss 0.24p

* Wire and plate loads, estimated
* 50 fF on n1 and n2 for the runs to the capacitor array. C1's bottom plates (Metal5, 6700 um2)
* put about 70 fF on vout, and its route to the follower and the load pin adds about 30 fF.
cwn1 n1 vss 50f
cwn2 n2 vss 50f
cwvout vout vss 0.1p
cwgout gout vss 30f
.ends gursk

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
xbuf gout vf vbp vdd vss gursk_buf

* C1, feedback capacitor, 4 x 2.37 pF
* Bottom plates sit on vf, the follower's output inside the loop. C1 is 1% above C2 to set the
* pole Q to 0.707 against the device capacitance of the resistors and the gain stage on n1
* and n2, and against the output section on vf.
xc1a n1 vf cap_cmim w=39.6u l=39.6u
xc1b n1 vf cap_cmim w=39.6u l=39.6u
xc1c n1 vf cap_cmim w=39.6u l=39.6u
xc1d n1 vf cap_cmim w=39.6u l=39.6u

* C2, 4 x 2.35 pF to vss
xc2a n2 vss cap_cmim w=39.4u l=39.4u
xc2b n2 vss cap_cmim w=39.4u l=39.4u
xc2c n2 vss cap_cmim w=39.4u l=39.4u
xc2d n2 vss cap_cmim w=39.4u l=39.4u

* Output section, two RC poles outside the loop
* Above a few MHz C1 hands the input current to vf, where the follower's output resistance
* alone would hold the stopband near 27 dB. The ladder's poles sit near 5.6 and 13 MHz with the
* 2 pF load. The second resistor is high and its capacitor small, so that the poles stay close
* for the least loss in the band, which would otherwise cost the codes their span.
xrout1 vf vm vss rppd w=2u l=7.42u                         $ 1 kohm
xcouta vm vss cap_cmim w=51.5u l=51.5u                    $ 4 x 4 pF
xcoutb vm vss cap_cmim w=51.5u l=51.5u
xcoutc vm vss cap_cmim w=51.5u l=51.5u
xcoutd vm vss cap_cmim w=51.5u l=51.5u
xrout2 vm vout vss rppd w=2u l=53.6u                       $ 7 kohm
xcoute vout vss cap_cmim w=25.7u l=25.7u                  $ 1 pF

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
* 50 fF on n1 and n2 for the runs to the capacitor array. C1's bottom plates (Metal5, 6300 um2)
* put about 50 fF on vf, and its route to the follower and the output section adds about 50 fF.
cwn1 n1 vss 50f
cwn2 n2 vss 50f
cwvf vf vss 0.1p
cwvm vm vss 30f
cwvout vout vss 30f
cwgout gout vss 30f
.ends gursk

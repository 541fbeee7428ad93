* gursk output follower
.subckt gursk_buf in out vbp vdd vss

* Follower, n-well on its source
* Wide, for gm at 115 uA in moderate inversion. Above the cutoff C1 feeds the input through to
* vout, where only the follower's output resistance holds it, so that resistance sets the
* attenuation at 10 MHz. At 200u the 10 MHz row missed at ss_cold (33.6 dB). The short channel
* costs little, because gds sees only the source.
xmf vss in out out sg13_hv_pmos w=400u l=0.5u ng=20

* Own bias line for the current source
* The source runs at about 0.2 V of overdrive from its own diode, not from vbp, because vbp's 0.6 V overdrive
* would leave it in triode at 3.0 V and 125 C with vout near 2.4 V.
xmps out vbf vdd vdd sg13_hv_pmos w=240u l=2u ng=12
xmpd vbd vbd vdd vdd sg13_hv_pmos w=20u l=2u
xmnm vbd nd vss vss sg13_hv_nmos w=4u l=4u

* Line filter, estimated at 0.7 Mohm into 5 pF
* The mirror chain's noise reaches vout at 1/gm of the follower, unfiltered by the loop.
xmrf vbf vss vbd vdd sg13_hv_pmos w=1u l=30u
xmcf vdd vbf vdd vdd sg13_hv_pmos w=40u l=25u ng=4
xmnd nd nd vss vss sg13_hv_nmos w=4u l=4u

* Sixteen unit sources into the NMOS diode, 9.6 uA
xmu1 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu2 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu3 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu4 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu5 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu6 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu7 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu8 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu9 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu10 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu11 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu12 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu13 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu14 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu15 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmu16 nd vbp vdd vdd sg13_hv_pmos w=1u l=10u

* Wire load estimate, 20 fF on the bias line, which runs the length of the follower
cwvbf vbf vss 20f
cwvbd vbd vss 5f
cwnd nd vss 5f
.ends gursk_buf

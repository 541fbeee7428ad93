* gursk reference cell
.subckt gursk_ref vref vbn vbpr vbp start vdd vss

* Branch A, signal level
* Seven unit sources give 4.2 uA, which puts the 1.5u/4u diode near 0.5 V of overdrive and
* lifts the resistors' mid node clear of Mn3's saturation at ss_cold.
xma1 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma2 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma3 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma4 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma5 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma6 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xma7 pa vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmap vref vref pa pa sg13_hv_pmos w=80u l=0.5u ng=8
xman vref vref vss vss sg13_hv_nmos w=1.5u l=4u

* Branch B, eight unit replicas make the Mn3 line
* Eight units settle vbn's 10 to 12 pF of gates and line capacitors within 7 us of the ramp at
* ss_cold in the block bench.
xmb1 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb2 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb3 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb4 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb5 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb6 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb7 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb8 pb vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmb9 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb10 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb11 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb12 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb13 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb14 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb15 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb16 vbnr vbnr pb pb sg13_hv_pmos w=80u l=0.5u ng=8
xmb17 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb18 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb19 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb20 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb21 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb22 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb23 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u
xmb24 vbnr vbnr vss vss sg13_hv_nmos w=3u l=10u

* Mn3 line filter, bypassed while start is high
* The long NMOS sit near threshold, so the resistance is about 70 Mohm at tt and 45 to 350 Mohm
* over corners and crossings, into 10 to 12 pF, a corner of 40 to 330 Hz. The line's own kT/C
* noise then lies far below vbpr's corner, where vbpr follows it. The resistor gates sit on pa,
* not vdd, because their channel capacitance would couple supply ripple onto vbn.
xmrn1 vbnr pa rn1 vss sg13_hv_nmos w=0.5u l=100u
xmrn2 rn1 pa rn2 vss sg13_hv_nmos w=0.5u l=100u
xmrn3 rn2 pa vbn vss sg13_hv_nmos w=0.5u l=100u
xmsn vbn start vbnr vss sg13_hv_nmos w=2u l=0.5u
xmcn1 vss vbn vss vss sg13_hv_pmos w=40u l=25u ng=4
xmcn2 vss vbn vss vss sg13_hv_pmos w=40u l=25u ng=4

* Branch C, eight units copy the Mn3 current back into a PMOS line
* Every Mp1 in the resistors sits on this line, so noise on vbn moves Mp1 and Mn3 by the
* same current and leaves the terminals.
xmc1 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc2 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc3 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc4 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc5 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc6 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc7 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmc8 pc pc vdd vdd sg13_hv_pmos w=1u l=10u
xmcc pc vcg md vss sg13_hv_nmos w=40u l=1u ng=2

* Hold the Mn3 copies at the replica's drain level
* A unit into a cascode replica stacked on an Mn3 diode puts md at vbn, so the copies and the
* replica see one drain voltage. With the cascode gate on vref, md sat 0.14 to 0.21 V below
* the resistors' mid and DIBL took 1.2% off every Mp1 at ss_cold.
xmg1 vcg vbp vdd vdd sg13_hv_pmos w=1u l=10u
xmg2 vcg vcg vcx vss sg13_hv_nmos w=5u l=1u                $ xmcc's density at one unit
xmg3 vcx vcx vss vss sg13_hv_nmos w=3u l=10u               $ Mn3 replica
xmc9 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc10 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc11 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc12 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc13 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc14 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc15 md vbn vss vss sg13_hv_nmos w=3u l=10u
xmc16 md vbn vss vss sg13_hv_nmos w=3u l=10u

* Mp1 line filter, bypassed while start is high
* Its corner must sit well above the Mn3 line's, so that vbpr follows vbn's noise. The
* resistor's n-well sits on pc, because with the well on vdd the body effect raised it so far
* at ss, 3.0 V, 125 C that vbpr crept back with a time constant near 60 us after start fell.
xmrp vbpr vss pc pc sg13_hv_pmos w=1u l=15u
xmsp vbpr startb pc vdd sg13_hv_pmos w=2u l=0.5u
xmcp1 vdd vbpr vdd vdd sg13_hv_pmos w=40u l=25u ng=4
xmcp2 vdd vbpr vdd vdd sg13_hv_pmos w=40u l=25u ng=4
xmcp3 vdd vbpr vdd vdd sg13_hv_pmos w=40u l=25u ng=4
xmip startb start vdd vdd sg13_hv_pmos w=1u l=0.5u
xmin startb start vss vss sg13_hv_nmos w=0.5u l=0.5u

* Wire load estimate, 50 fF on each line, which spans both floating resistors
cwvbn vbn vss 50f
cwvbpr vbpr vss 50f
cwvref vref vss 20f
cwvcg vcg vss 5f
.ends gursk_ref

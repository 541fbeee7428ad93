* gursk floating resistor

.subckt gursk_fres a b vbp vbn en0 en0b en1 en1b en2 en2b vdd vss

* Mp1 (XP) is the unit current source on the vbp port, which the top level
* ties to the reference's vbpr line.
* Mp2 (XD) at w 80u l 0.5u runs deep in weak inversion (gm/ID 25 /V at
* 0.6 uA) for the lowest source-gate drop, which keeps mid clear of Mn3 at
* -40 C. Mn3 (XN) at w 3u l 10u runs in moderate inversion, so its gate
* overlap and gm couple little of mid's signal and of vbn's noise into the
* ladder, and its low gds keeps the ladder loss and the imbalance under 1%.
* Units 1 to 5 of each side are always on. Unit 6 is group 0, units 7 and 8
* group 1, units 9 to 12 group 2.

* Side A, always on
XPA1 a vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA2 a vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA3 a vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA4 a vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA5 a vbp vdd vdd sg13_hv_pmos w=1u l=10u
XDA1 mid mid a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA2 mid mid a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA3 mid mid a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA4 mid mid a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA5 mid mid a a sg13_hv_pmos w=80u l=0.5u ng=8
XNA1 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNA2 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNA3 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNA4 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNA5 mid vbn vss vss sg13_hv_nmos w=3u l=10u

* Side A, switched groups
XPA6 a pgate0 vdd vdd sg13_hv_pmos w=1u l=10u
XPA7 a pgate1 vdd vdd sg13_hv_pmos w=1u l=10u
XPA8 a pgate1 vdd vdd sg13_hv_pmos w=1u l=10u
XPA9 a pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPA10 a pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPA11 a pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPA12 a pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XDA6 mid dgate0 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA7 mid dgate1 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA8 mid dgate1 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA9 mid dgate2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA10 mid dgate2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA11 mid dgate2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA12 mid dgate2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XNA6 mid ngate0 vss vss sg13_hv_nmos w=3u l=10u
XNA7 mid ngate1 vss vss sg13_hv_nmos w=3u l=10u
XNA8 mid ngate1 vss vss sg13_hv_nmos w=3u l=10u
XNA9 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNA10 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNA11 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNA12 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u

* Side B, always on
XPB1 b vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB2 b vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB3 b vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB4 b vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB5 b vbp vdd vdd sg13_hv_pmos w=1u l=10u
XDB1 mid mid b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB2 mid mid b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB3 mid mid b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB4 mid mid b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB5 mid mid b b sg13_hv_pmos w=80u l=0.5u ng=8
XNB1 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB2 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB3 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB4 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB5 mid vbn vss vss sg13_hv_nmos w=3u l=10u

* Side B, switched groups
XPB6 b pgate0 vdd vdd sg13_hv_pmos w=1u l=10u
XPB7 b pgate1 vdd vdd sg13_hv_pmos w=1u l=10u
XPB8 b pgate1 vdd vdd sg13_hv_pmos w=1u l=10u
XPB9 b pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPB10 b pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPB11 b pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XPB12 b pgate2 vdd vdd sg13_hv_pmos w=1u l=10u
XDB6 mid dgate0 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB7 mid dgate1 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB8 mid dgate1 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB9 mid dgate2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB10 mid dgate2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB11 mid dgate2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB12 mid dgate2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XNB6 mid ngate0 vss vss sg13_hv_nmos w=3u l=10u
XNB7 mid ngate1 vss vss sg13_hv_nmos w=3u l=10u
XNB8 mid ngate1 vss vss sg13_hv_nmos w=3u l=10u
XNB9 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNB10 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNB11 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u
XNB12 mid ngate2 vss vss sg13_hv_nmos w=3u l=10u

* Group gate switches, shared by both sides
* The pass devices are long enough to hold the leakage of an off group into
* vbp and vbn under 0.1 nA at 125 C, and wide enough to keep their thermal
* noise at the gates small against the units' own.
XSP0 pgate0 en0b vbp vdd sg13_hv_pmos w=2u l=1u
XUP0 pgate0 en0 vdd vdd sg13_hv_pmos w=1u l=1u
XSD0 dgate0 en0 mid vss sg13_hv_nmos w=4u l=0.5u
XUD0 dgate0 en0 vdd vdd sg13_hv_pmos w=1u l=1u
XSN0 ngate0 en0 vbn vss sg13_hv_nmos w=2u l=0.5u
XLN0 ngate0 en0b vss vss sg13_hv_nmos w=1u l=1u

XSP1 pgate1 en1b vbp vdd sg13_hv_pmos w=2u l=1u
XUP1 pgate1 en1 vdd vdd sg13_hv_pmos w=1u l=1u
XSD1 dgate1 en1 mid vss sg13_hv_nmos w=4u l=0.5u
XUD1 dgate1 en1 vdd vdd sg13_hv_pmos w=1u l=1u
XSN1 ngate1 en1 vbn vss sg13_hv_nmos w=2u l=0.5u
XLN1 ngate1 en1b vss vss sg13_hv_nmos w=1u l=1u

XSP2 pgate2 en2b vbp vdd sg13_hv_pmos w=2u l=1u
XUP2 pgate2 en2 vdd vdd sg13_hv_pmos w=1u l=1u
XSD2 dgate2 en2 mid vss sg13_hv_nmos w=4u l=0.5u
XUD2 dgate2 en2 vdd vdd sg13_hv_pmos w=1u l=1u
XSN2 ngate2 en2 vbn vss sg13_hv_nmos w=2u l=0.5u
XLN2 ngate2 en2b vss vss sg13_hv_nmos w=1u l=1u

* Estimated wire loads
* The PSP model has no well junction, so a and b each carry 0.15 pF for the
* n-well shared by their 12 Mp2 (about 1500 um2 with its edge) and routing.
* mid runs across all 24 units and gets 20 fF; each gate line gets 5 fF.
Cwa a vss 150f
Cwb b vss 150f
Cwm mid vss 20f
Cwp0 pgate0 vss 5f
Cwp1 pgate1 vss 5f
Cwp2 pgate2 vss 5f
Cwd0 dgate0 vss 5f
Cwd1 dgate1 vss 5f
Cwd2 dgate2 vss 5f
Cwn0 ngate0 vss 5f
Cwn1 ngate1 vss 5f
Cwn2 ngate2 vss 5f

.ends gursk_fres

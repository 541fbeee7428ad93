* gursk floating resistor

.subckt gursk_fres a b vbp vbn en0 en1 en2 vdd vss

* Mp1 (XP) is the unit current source on the vbp port, which the top level
* ties to the reference's vbpr line.
* Mp2 (XD) at w 80u l 0.5u runs deep in weak inversion (gm/ID 25 /V at
* 0.6 uA) for the lowest source-gate drop, which keeps mid clear of Mn3 at
* -40 C. Mn3 (XN) at w 6u l 10u runs in moderate inversion. Its width sets
* its saturation voltage, 0.14 V at fs, 3.0 V, -40 C, which leaves mid 0.16 V
* clear with the 100 mV peak there. Its 10 um length keeps its gds low, so the
* ladder loss and the imbalance stay under 1% at the ten crossings.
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
XNA1 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA2 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA3 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA4 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA5 mid vbn vss vss sg13_hv_nmos w=6u l=10u

* Side A, switched units
XPA6 pda6 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA7 pda7 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA8 pda8 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA9 pda9 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA10 pda10 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA11 pda11 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPA12 pda12 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XDA6 dda6 dgatea0 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA7 dda7 dgatea1 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA8 dda8 dgatea1 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA9 dda9 dgatea2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA10 dda10 dgatea2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA11 dda11 dgatea2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XDA12 dda12 dgatea2 a a sg13_hv_pmos w=80u l=0.5u ng=8
XNA6 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA7 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA8 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA9 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA10 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA11 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNA12 mid vbn vss vss sg13_hv_nmos w=6u l=10u

* Side A, drain switches
* A group is switched at Mp1's drain and at Mp2, never at a bias gate, and every Mn3 stays on
* mid at every code. An off unit's Mp1 feeds mid through XOP, so its Mn3 still runs at the
* same drain voltage and gate charge, and a code change moves no charge onto vbn. With the
* off Mn3 in triode at zero drain voltage, switching it on kicked vbn by about 3 mV a unit
* in a review deck, and the line's slow filter held that for milliseconds. XSP and XSD at
* w 1u l 0.5u drop a few millivolts at the unit current. XTD, small PMOS ties in the side's
* own well, hold an off Mp2's open drain on its source, because a floating drain stopped the
* operating point at zero supply.
XSPA6 pda6 en0 a vss sg13_hv_nmos w=1u l=0.5u
XSPA7 pda7 en1 a vss sg13_hv_nmos w=1u l=0.5u
XSPA8 pda8 en1 a vss sg13_hv_nmos w=1u l=0.5u
XSPA9 pda9 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA10 pda10 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA11 pda11 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA12 pda12 en2 a vss sg13_hv_nmos w=1u l=0.5u
XOPA6 mid en0 pda6 vdd sg13_hv_pmos w=1u l=0.5u
XOPA7 mid en1 pda7 vdd sg13_hv_pmos w=1u l=0.5u
XOPA8 mid en1 pda8 vdd sg13_hv_pmos w=1u l=0.5u
XOPA9 mid en2 pda9 vdd sg13_hv_pmos w=1u l=0.5u
XOPA10 mid en2 pda10 vdd sg13_hv_pmos w=1u l=0.5u
XOPA11 mid en2 pda11 vdd sg13_hv_pmos w=1u l=0.5u
XOPA12 mid en2 pda12 vdd sg13_hv_pmos w=1u l=0.5u
XSDA6 dda6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA7 dda7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA8 dda8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA9 dda9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA10 dda10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA11 dda11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA12 dda12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XTDA6 dda6 en0 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA7 dda7 en1 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA8 dda8 en1 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA9 dda9 en2 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA10 dda10 en2 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA11 dda11 en2 a a sg13_hv_pmos w=0.5u l=0.5u
XTDA12 dda12 en2 a a sg13_hv_pmos w=0.5u l=0.5u

* Side A, Mp2 gate lines
* An off Mp2 has its gate on its own source, so it hangs no gate capacitance on the terminal.
* XGM at w 1u l 0.5u keeps the line's RC far above the band. XGT, a small PMOS tie, only
* holds the gate.
XGMA0 dgatea0 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XGTA0 dgatea0 en0 a a sg13_hv_pmos w=0.5u l=0.5u
XGMA1 dgatea1 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XGTA1 dgatea1 en1 a a sg13_hv_pmos w=0.5u l=0.5u
XGMA2 dgatea2 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XGTA2 dgatea2 en2 a a sg13_hv_pmos w=0.5u l=0.5u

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
XNB1 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB2 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB3 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB4 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB5 mid vbn vss vss sg13_hv_nmos w=6u l=10u

* Side B, switched units
XPB6 pdb6 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB7 pdb7 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB8 pdb8 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB9 pdb9 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB10 pdb10 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB11 pdb11 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XPB12 pdb12 vbp vdd vdd sg13_hv_pmos w=1u l=10u
XDB6 ddb6 dgateb0 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB7 ddb7 dgateb1 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB8 ddb8 dgateb1 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB9 ddb9 dgateb2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB10 ddb10 dgateb2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB11 ddb11 dgateb2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XDB12 ddb12 dgateb2 b b sg13_hv_pmos w=80u l=0.5u ng=8
XNB6 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB7 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB8 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB9 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB10 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB11 mid vbn vss vss sg13_hv_nmos w=6u l=10u
XNB12 mid vbn vss vss sg13_hv_nmos w=6u l=10u

* Side B, drain switches
XSPB6 pdb6 en0 b vss sg13_hv_nmos w=1u l=0.5u
XSPB7 pdb7 en1 b vss sg13_hv_nmos w=1u l=0.5u
XSPB8 pdb8 en1 b vss sg13_hv_nmos w=1u l=0.5u
XSPB9 pdb9 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB10 pdb10 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB11 pdb11 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB12 pdb12 en2 b vss sg13_hv_nmos w=1u l=0.5u
XOPB6 mid en0 pdb6 vdd sg13_hv_pmos w=1u l=0.5u
XOPB7 mid en1 pdb7 vdd sg13_hv_pmos w=1u l=0.5u
XOPB8 mid en1 pdb8 vdd sg13_hv_pmos w=1u l=0.5u
XOPB9 mid en2 pdb9 vdd sg13_hv_pmos w=1u l=0.5u
XOPB10 mid en2 pdb10 vdd sg13_hv_pmos w=1u l=0.5u
XOPB11 mid en2 pdb11 vdd sg13_hv_pmos w=1u l=0.5u
XOPB12 mid en2 pdb12 vdd sg13_hv_pmos w=1u l=0.5u
XSDB6 ddb6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB7 ddb7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB8 ddb8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB9 ddb9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB10 ddb10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB11 ddb11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB12 ddb12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XTDB6 ddb6 en0 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB7 ddb7 en1 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB8 ddb8 en1 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB9 ddb9 en2 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB10 ddb10 en2 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB11 ddb11 en2 b b sg13_hv_pmos w=0.5u l=0.5u
XTDB12 ddb12 en2 b b sg13_hv_pmos w=0.5u l=0.5u

* Side B, Mp2 gate lines
XGMB0 dgateb0 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XGTB0 dgateb0 en0 b b sg13_hv_pmos w=0.5u l=0.5u
XGMB1 dgateb1 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XGTB1 dgateb1 en1 b b sg13_hv_pmos w=0.5u l=0.5u
XGMB2 dgateb2 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XGTB2 dgateb2 en2 b b sg13_hv_pmos w=0.5u l=0.5u

.ends gursk_fres

* gursk floating resistor

.subckt gursk_fres a b vbp vbn en0 en1 en2 vdd vss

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
XNA6 nda6 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA7 nda7 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA8 nda8 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA9 nda9 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA10 nda10 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA11 nda11 vbn vss vss sg13_hv_nmos w=3u l=10u
XNA12 nda12 vbn vss vss sg13_hv_nmos w=3u l=10u

* Side A, drain switches
* A group is switched in its units' drains and never at the Mp1 or Mn3 gates, because
* a switch on vbp or vbn leaks into the reference's filtered lines and moves every unit hot.
* XSP, XSD and XSN at w 1u l 0.5u drop at most 4.7 mV at the unit current (fres_block,
* schematic, ss_hot). Mp1 does not notice it, and Mn3 gives up that much of its margin.
* The ties XTD, small PMOS in the side's own well, hold an off Mp2's open drain on its
* source. With the drain left floating the operating point failed at zero supply.
XSPA6 pda6 en0 a vss sg13_hv_nmos w=1u l=0.5u
XSPA7 pda7 en1 a vss sg13_hv_nmos w=1u l=0.5u
XSPA8 pda8 en1 a vss sg13_hv_nmos w=1u l=0.5u
XSPA9 pda9 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA10 pda10 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA11 pda11 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSPA12 pda12 en2 a vss sg13_hv_nmos w=1u l=0.5u
XSDA6 dda6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA7 dda7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA8 dda8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA9 dda9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA10 dda10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA11 dda11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDA12 dda12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA6 nda6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA7 nda7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA8 nda8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA9 nda9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA10 nda10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA11 nda11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNA12 nda12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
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
XNB1 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB2 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB3 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB4 mid vbn vss vss sg13_hv_nmos w=3u l=10u
XNB5 mid vbn vss vss sg13_hv_nmos w=3u l=10u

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
XNB6 ndb6 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB7 ndb7 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB8 ndb8 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB9 ndb9 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB10 ndb10 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB11 ndb11 vbn vss vss sg13_hv_nmos w=3u l=10u
XNB12 ndb12 vbn vss vss sg13_hv_nmos w=3u l=10u

* Side B, drain switches
XSPB6 pdb6 en0 b vss sg13_hv_nmos w=1u l=0.5u
XSPB7 pdb7 en1 b vss sg13_hv_nmos w=1u l=0.5u
XSPB8 pdb8 en1 b vss sg13_hv_nmos w=1u l=0.5u
XSPB9 pdb9 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB10 pdb10 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB11 pdb11 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSPB12 pdb12 en2 b vss sg13_hv_nmos w=1u l=0.5u
XSDB6 ddb6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB7 ddb7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB8 ddb8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB9 ddb9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB10 ddb10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB11 ddb11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSDB12 ddb12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB6 ndb6 en0 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB7 ndb7 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB8 ndb8 en1 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB9 ndb9 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB10 ndb10 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB11 ndb11 en2 mid vss sg13_hv_nmos w=1u l=0.5u
XSNB12 ndb12 en2 mid vss sg13_hv_nmos w=1u l=0.5u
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

* Estimated wire loads
* The PSP model has no well junction, so a and b each carry 0.15 pF for the
* n-well shared by their 12 Mp2 (about 1500 um2 with its edge) and routing.
* mid runs across all 24 units and gets 20 fF, each Mp2 gate line 5 fF, and
* each switch sits beside its unit, which puts 1 fF on its inner node.
Cwa a vss 150f
Cwb b vss 150f
Cwm mid vss 20f
Cwga0 dgatea0 vss 5f
Cwga1 dgatea1 vss 5f
Cwga2 dgatea2 vss 5f
Cwgb0 dgateb0 vss 5f
Cwgb1 dgateb1 vss 5f
Cwgb2 dgateb2 vss 5f
Cwpa6 pda6 vss 1f
Cwpa7 pda7 vss 1f
Cwpa8 pda8 vss 1f
Cwpa9 pda9 vss 1f
Cwpa10 pda10 vss 1f
Cwpa11 pda11 vss 1f
Cwpa12 pda12 vss 1f
Cwda6 dda6 vss 1f
Cwda7 dda7 vss 1f
Cwda8 dda8 vss 1f
Cwda9 dda9 vss 1f
Cwda10 dda10 vss 1f
Cwda11 dda11 vss 1f
Cwda12 dda12 vss 1f
Cwna6 nda6 vss 1f
Cwna7 nda7 vss 1f
Cwna8 nda8 vss 1f
Cwna9 nda9 vss 1f
Cwna10 nda10 vss 1f
Cwna11 nda11 vss 1f
Cwna12 nda12 vss 1f
Cwpb6 pdb6 vss 1f
Cwpb7 pdb7 vss 1f
Cwpb8 pdb8 vss 1f
Cwpb9 pdb9 vss 1f
Cwpb10 pdb10 vss 1f
Cwpb11 pdb11 vss 1f
Cwpb12 pdb12 vss 1f
Cwdb6 ddb6 vss 1f
Cwdb7 ddb7 vss 1f
Cwdb8 ddb8 vss 1f
Cwdb9 ddb9 vss 1f
Cwdb10 ddb10 vss 1f
Cwdb11 ddb11 vss 1f
Cwdb12 ddb12 vss 1f
Cwnb6 ndb6 vss 1f
Cwnb7 ndb7 vss 1f
Cwnb8 ndb8 vss 1f
Cwnb9 ndb9 vss 1f
Cwnb10 ndb10 vss 1f
Cwnb11 ndb11 vss 1f
Cwnb12 ndb12 vss 1f

.ends gursk_fres

* gursk constant-gm bias

.subckt gursk_bias vbp start vdd vss

* Set the core current, K = 8
* MP2 sits in a well of its own on its source, so the core current is n UT ln(K) / R_B and the n
* of a source-tied fres Mp2 cancels in its gm. MP1 runs at twice the current density of an fres
* Mp2 (w = 80 um at 0.6 uA), where gm/ID is within 3% of Mp2's. A core twice as wide settles too
* slowly after power-up, because MP2's gate and well capacitance sit on R_B.
xmp1 x1 pg vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8         $ weak inversion, Mp2 type and length
xmp2 x2 pg nr nr sg13_hv_pmos w=320u l=0.5u ng=64         $ K times MP1
xrb vdd nr vss rppd w=1u l=53.2u b=9                      $ 140 kohm, trimmed for I_u = 0.6 uA at tt

* Hold the core drains with cascodes
* A core PMOS of l = 0.5 um gains 20% in current from 0.5 V to 2.5 V drain-source, which would
* otherwise add a supply term to ln(K).
xmpc1 pg pcas x1 vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmpc2 nd pcas x2 vdd sg13_hv_pmos w=40u l=0.5u ng=8
xmpb pcas pcas vdd vdd sg13_hv_pmos w=1u l=10u            $ strong inversion, leaves 0.5 V on MP1 and MP2
xmn3 pcas nd vss vss sg13_hv_nmos w=2u l=10u

* Mirror the core current
xmn2 nd nd vss vss sg13_hv_nmos w=2u l=10u                $ long, for matching across 2 V of drain
xmn1 pg nd vss vss sg13_hv_nmos w=2u l=10u

* Start the core from the supply ramp
* The ramp couples sx high through xcs, and xms lifts nd until the core conducts. The core then
* discharges sx through xmsd, so the start-up draws nothing once the core runs.
xcs vdd sx cap_cmim w=12u l=12u                           $ 0.2 pF, about 25 times the rest of sx
xms vdd sx nd vss sg13_hv_nmos w=0.5u l=1u
xmsd sx nd vss vss sg13_hv_nmos w=2u l=10u

* Make vbp from sixteen units
* Sixteen units fed sixteen times I_u give vbr about 35 kohm, so that vbp slews and settles
* within about 5 us while the bypass is closed.
xmn4 vbr nd vss vss sg13_hv_nmos w=32u l=10u ng=16        $ 16 times xmn2
xmu1 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu2 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu3 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu4 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu5 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu6 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu7 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu8 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu9 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu10 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu11 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu12 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu13 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu14 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu15 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u
xmu16 vbr vbr vdd vdd sg13_hv_pmos w=1u l=10u

* Filter vbp
* The resistor is a chain of triode PMOS with their gates on vss, about 4 Mohm at tt. With the
* 4 pF of unit gates the corner is 2.4 to 3.2 kHz.
xmr1 vbr vss r1 vdd sg13_hv_pmos w=0.5u l=10u
xmr2 r1 vss r2 vdd sg13_hv_pmos w=0.5u l=10u
xmr3 r2 vss r3 vdd sg13_hv_pmos w=0.5u l=10u
xmr4 r3 vss r4 vdd sg13_hv_pmos w=0.5u l=10u
xmr5 r4 vss r5 vdd sg13_hv_pmos w=0.5u l=10u
xmr6 r5 vss vbp vdd sg13_hv_pmos w=0.5u l=10u
xmbypass vbp startb vbr vdd sg13_hv_pmos w=0.5u l=0.5u    $ small, to keep its charge off vbp
xmcf1 vdd vbp vdd vdd sg13_hv_pmos w=100u l=10u ng=10     $ 4.3 pF, inverted at 1.3 V
xmcf2 vdd vbp vdd vdd sg13_hv_pmos w=100u l=10u ng=10

* Time the release of start
* A quarter of the core current charges ct. While the supply still rises, the current through
* xcd is mirrored onto ct and holds it at vss, so the delay counts from the end of the ramp
* for fast and slow ramps alike. The bleed keeps the diode's decay after the ramp short.
xmt ct pg vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
xct ct vss cap_cmim w=25.5u l=25.5u                       $ 1 pF, start falls 11 to 13 us after the ramp at tt
xmreset ct sx vss vss sg13_hv_nmos w=0.5u l=1u
xcd vdd rdn cap_cmim w=52u l=52u                          $ 4 pF, holds ct through a 50 us ramp
xmnd rdn rdn vss vss sg13_hv_nmos w=1u l=2u
xmnm ct rdn vss vss sg13_hv_nmos w=4u l=2u
xmbleed1 rdn nd b1 vss sg13_hv_nmos w=0.5u l=10u          $ an eighth of the core current
xmbleed2 b1 nd vss vss sg13_hv_nmos w=0.5u l=10u

* Drive start
* Long devices in the first inverter limit its crossbar current while ct ramps, and xmpf
* latches ct high once the inverter has switched.
xmpi1 ct_n ct vdd vdd sg13_hv_pmos w=0.5u l=10u
xmni1 ct_n ct vss vss sg13_hv_nmos w=0.5u l=10u
xmpf ct ct_n vdd vdd sg13_hv_pmos w=0.5u l=2u
xmpi2 startb ct_n vdd vdd sg13_hv_pmos w=1u l=0.5u
xmni2 startb ct_n vss vss sg13_hv_nmos w=0.5u l=0.5u
xmpi3 start startb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmni3 start startb vss vss sg13_hv_nmos w=1u l=0.5u

* Add estimated wire load
* Each internal net gets 5 fF for short local routing. The vbp route belongs to the top level.
cw1 pg vss 5f
cw2 nd vss 5f
cw3 pcas vss 5f
cw4 vbr vss 5f
cw5 ct vss 5f
cw6 sx vss 5f

.ends gursk_bias

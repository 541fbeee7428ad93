* gursk gain stage
.subckt gursk_gain in out vdd vss

* Cell 1, NMOS input
* Input is 21 copies of the vref diode (1.5u/4u), so it runs at branch A's density, 93 uA at tt.
xmn1 x1 in vss vss sg13_hv_nmos w=31.5u l=4u ng=6
* Two diode loads in series at about 0.28 V of overdrive keep x1 near 1.0 V at ss, 3.0 V, -40 C
xmpa y y vdd vdd sg13_hv_pmos w=67.5u l=1u ng=9
xmpb x1 x1 y y sg13_hv_pmos w=67.5u l=1u ng=9

* Cell 2, PMOS input with diode degeneration
* Same density as the cell 1 loads, so cell 2 carries 30/67.5 of cell 1's current, 41 uA at tt.
xmpd z z vdd vdd sg13_hv_pmos w=30u l=1u ng=4
xmpi out x1 z z sg13_hv_pmos w=30u l=1u ng=4
* Load width sets k' as sqrt(beta ratios). It is trimmed to 4.0 dB in the filter at tt, in the middle
* of the corner spread, because the two NMOS run at different densities and k' moves 4% either way.
xmnl out out vss vss sg13_hv_nmos w=4.78u l=4u ng=1

* Wire load estimate, 10 fF a net for short runs inside the cell
cwx1 x1 vss 10f
cwy y vss 10f
cwz z vss 10f
.ends gursk_gain

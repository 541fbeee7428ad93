* gursk gain stage
.subckt gursk_gain in out vdd vss

* Cell 1, NMOS input
* A short input keeps k' flat over temperature. Its velocity saturation grows with the PTAT
* overdrive and offsets the input's approach to moderate inversion when cold, so the filter's
* gain moves 0.26 dB over the five corners instead of 0.76 dB at l = 4 um.
xmn1 x1 in vss vss sg13_hv_nmos w=8u l=1u ng=2
* Two wide diode loads in moderate inversion, Vgs - Vth of 0.07 to 0.1 V at 125 C
* Their width sets the headroom of cell 2's input at 3.0 V and 125 C, where every overdrive
* of the PTAT bias is largest.
xmpa y y vdd vdd sg13_hv_pmos w=405u l=1u ng=54
xmpb x1 x1 y y sg13_hv_pmos w=405u l=1u ng=54

* Cell 2, PMOS input with diode degeneration
* Same density as the cell 1 loads, so cell 2 carries 180/405 of cell 1's current.
xmpd z z vdd vdd sg13_hv_pmos w=180u l=1u ng=24
xmpi out x1 z z sg13_hv_pmos w=180u l=1u ng=24
* Load width sets k' and is trimmed to 4.0 dB in the filter at tt
xmnl out out vss vss sg13_hv_nmos w=5.45u l=4u ng=1

.ends gursk_gain

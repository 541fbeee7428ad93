* made-up top level for the supply split
.subckt gursk vin vout vref sel0 sel1 sel2 vdd vss
XBIAS vbp start VDD vss bias_cell
xamp vin vout vbp vdd vss amp_cell
+ gain=2
xcap vin vout cap_cmim w=40u l=40u
xrp vdd vout vss rppd w=1u l=10u $ pull-up
cdec vdd vss 1p
rload vout vss 10k
.ends gursk

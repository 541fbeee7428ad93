* top level with a resistor that the model does not hold
.subckt gursk vin vout vref sel0 sel1 sel2 vdd vss
xr1 vin n1 vbpr vbn en0 en1 en2 vdd vss gursk_fres
xc1a n1 vout cap_cmim w=40.9u l=40.9u
rfeed n2 vout 100k
.ends gursk

* made-up top level with nothing on vdd
.subckt gursk vin vout vref sel0 sel1 sel2 vdd vss
xcap vin vout cap_cmim w=40u l=40u
rload vout vss 10k
.ends gursk

* leaf cells of the made-up top level
.subckt bias_cell vbp start vdd vss
.ends bias_cell
.subckt amp_cell in out vbp vdd vss params: gain=1
.ends amp_cell

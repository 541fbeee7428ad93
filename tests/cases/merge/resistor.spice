* a line that is neither a finger nor a capacitor
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
R0 a b 1k
.ends pair

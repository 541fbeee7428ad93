* finger without w
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u l=1u pre_layout=0
.ends pair

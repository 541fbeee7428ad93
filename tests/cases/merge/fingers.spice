* two-device test cell, extracted by Magic
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=2u pre_layout=0
X3 a vss b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
Cw0 a b 1.5e-16
Cw1 g vss 2e-15
.ends pair

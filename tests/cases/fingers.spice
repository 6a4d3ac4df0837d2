* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X3 a g b vdd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X4 b vss cap_cmim l=8.2u w=8.2u
X5 b g a vss sg13_hv_nmos ad=3.4p pd=20.68u
+ as=1.9p ps=10.38u w=10.225u l=0.6u pre_layout=0
X6 a g vdd vdd sg13_hv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.5u pre_layout=0
X7 vdd g a vdd sg13_hv_pmos ad=1.425p pd=7.88u as=1.425p ps=7.88u w=7.5u l=0.5u pre_layout=0
Cw0 a b 7.31158e-15
Cw1 a g 2.5e-16
Cw2 b vss 1.0419e-16
.ends pair

* three fingers of one device, one turned round, a finger of another length, a dummy and a capacitor
.subckt core vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 a b cap_cmim l=18u w=18u
Cw0 a b 1.5e-15
.ends

* three fingers of one switch, one lone device and a capacitor
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=4u w=2u l=0.13u pre_layout=0
X2 a vss b vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X4 a vss cap_cmim l=3.6u w=3.6u
Cw0 a b 1.5e-16
.ends cell

* beam_slice, extracted by Magic
.subckt beam_slice bb s z vss
X0 bb s na vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=3.74e-13 as=2.09e-13 pd=3.56e-06 ps=1.86e-06 pre_layout=0
X1 bit0 a0 na vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=2.04e-13 as=1.14e-13 pd=2.56e-06 ps=1.36e-06 pre_layout=0
X2 bit0 vss cap_cmim l=3.6u w=3.6u
X3 vss vss cap_cmim w=3.6u l=3.6u
X4 nb z vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 pre_layout=0
Cw0 na nb 1.5e-16
Cw1 nb vss 2.05f
.ends beam_slice

* beam_slice, extracted by Magic
.subckt beam_slice bb s r o z a0 ab0 qs3 qs2 qs1 qs0 out0 out1 out2 out3 vdd vss
X1 ca r na vss sg13_lv_nmos w=2e-05 l=1.3e-07 ng=4 ad=4e-12 as=3e-12 pd=2e-05 ps=1e-05 pre_layout=0
X2 nb r cb vss sg13_lv_nmos w=2e-05 l=1.3e-07 ng=4 ad=3e-12 as=5e-12 pd=1e-05 ps=3e-05 pre_layout=0
X3 ca o xa vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7e-12 as=6e-12 pd=4e-05 ps=3e-05 pre_layout=0
X4 cb o xb vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7e-12 as=6e-12 pd=4e-05 ps=3e-05 pre_layout=0
X5 ca z vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3e-12 as=2e-12 pd=2e-05 ps=1e-05 pre_layout=0
X6 vss z cb vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=2e-12 as=3e-12 pd=1e-05 ps=2e-05 pre_layout=0
X7 out0 qs1 xa vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X8 out1 qs2 xa vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X9 out2 qs3 xa vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X10 out3 qs0 xa vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X11 out0 qs0 xb vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X12 out1 qs1 xb vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X13 out2 qs2 xb vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X14 out3 qs3 xb vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=6e-12 as=5e-12 pd=3e-05 ps=2e-05 pre_layout=0
X15 bb s na vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=2 ad=3e-13 as=2e-13 pd=3e-06 ps=2e-06 pre_layout=0
X16 na z vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1e-13 as=2e-13 pd=1e-06 ps=2e-06 pre_layout=0
X17 bb s nb vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=2 ad=3e-13 as=2e-13 pd=3e-06 ps=2e-06 pre_layout=0
X18 nb z vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1e-13 as=2e-13 pd=1e-06 ps=2e-06 pre_layout=0
X19 bit0 a0 na vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=2e-13 as=1e-13 pd=2e-06 ps=1e-06 pre_layout=0
X20 bit0 ab0 nb vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=2e-13 as=1e-13 pd=2e-06 ps=1e-06 pre_layout=0
X21 bit0 s bb vss sg13_lv_nmos w=8e-07 l=1.3e-07 ng=2 ad=4e-13 as=3e-13 pd=4e-06 ps=3e-06 pre_layout=0
X22 bit0 z vss vss sg13_lv_nmos w=4e-07 l=1.3e-07 ng=2 ad=2e-13 as=3e-13 pd=2e-06 ps=3e-06 pre_layout=0
X30 ca vss cap_cmim l=3.6u w=3.6u
X31 ca vss cap_cmim l=3.6u w=3.6u
X32 cb vss cap_cmim l=3.6u w=3.6u
X33 cb vss cap_cmim l=3.6u w=3.6u
X34 bit0 vss cap_cmim l=3.6u w=3.6u
X35 vss vss cap_cmim l=3.6u w=3.6u
Cw0 ca vss 10f
Cw1 ca cb 5e-15
Cw2 cb out0 2.5e-1A
Cw3 out0 out1 1e-14
Cw4 bit0 vss 4f
Cw5 na vss 1f
Cw6 nb bit0 2f
.ends beam_slice

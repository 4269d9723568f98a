.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=3u as=0.2p ps=2u l=0.13u
.ends cell

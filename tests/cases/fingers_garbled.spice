.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=3u as=zero ps=2u w=2u l=0.13u
.ends cell

* Idle elements

.subckt beam_idle bbip bbqp bbin bbqn lop lon lorst vddidle vss

* own clock path
* The idle elements run a copy of the element's divider and phase generator
* from the same LO and lorst, so their packets meet the element's on the same
* edges and none of their gate drive reaches the element's supply.
xdivider lop lon lorst i ib q qb vddidle vss beam_divider
xphases i ib q qb iph0 iph1 iph2 iph3 vddidle vss beam_phases
xcwi i vss cparasitic c=10f     $ as in the element
xcwib ib vss cparasitic c=10f   $ as i
xcwq q vss cparasitic c=10f     $ as i
xcwqb qb vss cparasitic c=10f   $ as i
xcwph0 iph0 vss cparasitic c=60f $ as in the element
xcwph1 iph1 vss cparasitic c=60f $ as iph0
xcwph2 iph2 vss cparasitic c=60f $ as iph0
xcwph3 iph3 vss cparasitic c=60f $ as iph0

* one 3/4 capacitor of each of three idle elements, per bus and phase
* The three are identical and idle, so each branch is drawn once with m=3
* on its switches and three times the capacitor, which keeps the charge
* and time constant of three separate branches at a third of the devices.
xc00 c00 vss cap_cmim w=32.2u l=32.2u          $ three 3/4 capacitors of 26 units less their switch junctions
xmo00 c00 iph0 x00 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3  $ the slice's output switch
xmq00 bbip vddidle x00 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3 $ the slice's quadrant switch, held on
xmz00 c00 iph1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3  $ the slice's empty switch, one phase later
xc01 c01 vss cap_cmim w=32.2u l=32.2u
xmo01 c01 iph0 x01 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq01 bbqp vddidle x01 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz01 c01 iph1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc02 c02 vss cap_cmim w=32.2u l=32.2u
xmo02 c02 iph0 x02 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq02 bbin vddidle x02 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz02 c02 iph1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc03 c03 vss cap_cmim w=32.2u l=32.2u
xmo03 c03 iph0 x03 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq03 bbqn vddidle x03 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz03 c03 iph1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc10 c10 vss cap_cmim w=32.2u l=32.2u
xmo10 c10 iph1 x10 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq10 bbip vddidle x10 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz10 c10 iph2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc11 c11 vss cap_cmim w=32.2u l=32.2u
xmo11 c11 iph1 x11 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq11 bbqp vddidle x11 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz11 c11 iph2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc12 c12 vss cap_cmim w=32.2u l=32.2u
xmo12 c12 iph1 x12 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq12 bbin vddidle x12 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz12 c12 iph2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc13 c13 vss cap_cmim w=32.2u l=32.2u
xmo13 c13 iph1 x13 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq13 bbqn vddidle x13 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz13 c13 iph2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc20 c20 vss cap_cmim w=32.2u l=32.2u
xmo20 c20 iph2 x20 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq20 bbip vddidle x20 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz20 c20 iph3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc21 c21 vss cap_cmim w=32.2u l=32.2u
xmo21 c21 iph2 x21 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq21 bbqp vddidle x21 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz21 c21 iph3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc22 c22 vss cap_cmim w=32.2u l=32.2u
xmo22 c22 iph2 x22 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq22 bbin vddidle x22 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz22 c22 iph3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc23 c23 vss cap_cmim w=32.2u l=32.2u
xmo23 c23 iph2 x23 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq23 bbqn vddidle x23 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz23 c23 iph3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc30 c30 vss cap_cmim w=32.2u l=32.2u
xmo30 c30 iph3 x30 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq30 bbip vddidle x30 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz30 c30 iph0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc31 c31 vss cap_cmim w=32.2u l=32.2u
xmo31 c31 iph3 x31 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq31 bbqp vddidle x31 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz31 c31 iph0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc32 c32 vss cap_cmim w=32.2u l=32.2u
xmo32 c32 iph3 x32 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq32 bbin vddidle x32 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz32 c32 iph0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc33 c33 vss cap_cmim w=32.2u l=32.2u
xmo33 c33 iph3 x33 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq33 bbqn vddidle x33 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz33 c33 iph0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

.ends beam_idle

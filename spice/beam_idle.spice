* Idle elements

.subckt beam_idle bbip bbqp bbin bbqn ph0 ph1 ph2 ph3 vdd vss

* copy the element's phase lines and supply
* Ideal sources copy the element's lines onto the idle gates, so the idle
* switches see the element's own edges and load neither its lines nor vdd.
* The idle load stands for other elements and is no part of this one, so its
* gate drive may come from no supply.
Egate0 gate0 vss ph0 vss 1
Egate1 gate1 vss ph1 vss 1
Egate2 gate2 vss ph2 vss 1
Egate3 gate3 vss ph3 vss 1
Ehold hold vss vdd vss 1

* one 3/4 capacitor of each of three idle elements, per bus and phase
* The three are identical and idle, so each branch is drawn once with m=3
* on its switches and three times the capacitor, which keeps the charge
* and time constant of three separate branches at a third of the devices.
xc00 c00 vss cap_cmim w=32.2u l=32.2u          $ three 3/4 capacitors of 26 units less their switch junctions
xmo00 c00 gate0 x00 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3  $ the slice's output switch
xmq00 bbip hold x00 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3 $ the slice's quadrant switch, held on
xmz00 c00 gate1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3  $ the slice's empty switch, one phase later
xc01 c01 vss cap_cmim w=32.2u l=32.2u
xmo01 c01 gate0 x01 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq01 bbqp hold x01 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz01 c01 gate1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc02 c02 vss cap_cmim w=32.2u l=32.2u
xmo02 c02 gate0 x02 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq02 bbin hold x02 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz02 c02 gate1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc03 c03 vss cap_cmim w=32.2u l=32.2u
xmo03 c03 gate0 x03 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq03 bbqn hold x03 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz03 c03 gate1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc10 c10 vss cap_cmim w=32.2u l=32.2u
xmo10 c10 gate1 x10 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq10 bbip hold x10 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz10 c10 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc11 c11 vss cap_cmim w=32.2u l=32.2u
xmo11 c11 gate1 x11 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq11 bbqp hold x11 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz11 c11 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc12 c12 vss cap_cmim w=32.2u l=32.2u
xmo12 c12 gate1 x12 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq12 bbin hold x12 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz12 c12 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc13 c13 vss cap_cmim w=32.2u l=32.2u
xmo13 c13 gate1 x13 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq13 bbqn hold x13 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz13 c13 gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc20 c20 vss cap_cmim w=32.2u l=32.2u
xmo20 c20 gate2 x20 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq20 bbip hold x20 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz20 c20 gate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc21 c21 vss cap_cmim w=32.2u l=32.2u
xmo21 c21 gate2 x21 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq21 bbqp hold x21 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz21 c21 gate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc22 c22 vss cap_cmim w=32.2u l=32.2u
xmo22 c22 gate2 x22 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq22 bbin hold x22 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz22 c22 gate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc23 c23 vss cap_cmim w=32.2u l=32.2u
xmo23 c23 gate2 x23 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq23 bbqn hold x23 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz23 c23 gate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

xc30 c30 vss cap_cmim w=32.2u l=32.2u
xmo30 c30 gate3 x30 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq30 bbip hold x30 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz30 c30 gate0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc31 c31 vss cap_cmim w=32.2u l=32.2u
xmo31 c31 gate3 x31 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq31 bbqp hold x31 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz31 c31 gate0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc32 c32 vss cap_cmim w=32.2u l=32.2u
xmo32 c32 gate3 x32 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq32 bbin hold x32 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz32 c32 gate0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3
xc33 c33 vss cap_cmim w=32.2u l=32.2u
xmo33 c33 gate3 x33 vss sg13_lv_nmos w=30u l=0.13u ng=6 m=3
xmq33 bbqn hold x33 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=3
xmz33 c33 gate0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=3

.ends beam_idle

* Beam slice

.subckt beam_slice bb s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ qs3 qs2 qs1 qs0 out0 out1 out2 out3 vdd vss

* Every group is sampled, steered and emptied through its own switch, scaled
* to its units, so both sides of a code reach the same fraction of bb however
* far s, r and z settle. Partial settling then costs gain, never phase.

* sample and empty the shared nodes for their own capacitance
* na and nb carry about 1.4 units of junction and wiring, which is the fixed
* part of each side, so their own switches are 1.4 units' worth.
xmsa na s bb vss sg13_lv_nmos w=1.1u l=0.13u ng=2          $ 0.8 um per unit of node
xmsb nb s bb vss sg13_lv_nmos w=1.1u l=0.13u ng=2          $ as xmsa
xmza na z vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2         $ 0.4 um per unit of node
xmzb nb z vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2         $ as xmza

* sample and empty the trim node
xmst nt s bb vss sg13_lv_nmos w=48u l=0.13u ng=12          $ 1.6 um per trim unit, so code 7 settles like code 1 at ss_hot
xmzt nt z vss vss sg13_lv_nmos w=24u l=0.13u ng=6          $ 0.8 um per trim unit, as the bank

* redistribute onto the 3/4 capacitors
* R times the 26-unit capacitor equals a 0.6 um steering switch times a unit,
* so the bank, its node and the 3/4 capacitor share one time constant.
xmra na r ca vss sg13_lv_nmos w=15.6u l=0.13u ng=4         $ 26 x 0.6 um
xmrb nb r cb vss sg13_lv_nmos w=15.6u l=0.13u ng=4         $ as xmra

* dump onto the buses
xmoa ca o xa vss sg13_lv_nmos w=30u l=0.13u ng=6           $ with its quadrant switch, 3 tau at ss_hot into a 2 pF bus
xmob cb o xb vss sg13_lv_nmos w=30u l=0.13u ng=6           $ as xmoa

* empty the 3/4 capacitors
xmzca ca z vss vss sg13_lv_nmos w=12u l=0.13u ng=4         $ 2 tau at ss_hot; the residue scales both sides alike and is characterised
xmzcb cb z vss vss sg13_lv_nmos w=12u l=0.13u ng=4         $ as xmzca

* route by quadrant, 1-alpha side to out_n and alpha side to out_(n+3)
xmqb0 out0 qs0 xb vss sg13_lv_nmos w=24u l=0.13u ng=6      $ with xmob, 3 tau at ss_hot into a 2 pF bus
xmqb1 out1 qs1 xb vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqb2 out2 qs2 xb vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqb3 out3 qs3 xb vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqa3 out3 qs0 xa vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqa0 out0 qs1 xa vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqa1 out1 qs2 xa vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0
xmqa2 out2 qs3 xa vss sg13_lv_nmos w=24u l=0.13u ng=6      $ as xmqb0

* bank bit 0, 1 unit
xmba0 na a0 bit0 vss sg13_lv_nmos w=0.6u l=0.13u ng=2      $ 0.6 um per unit, so 31 drains add 13 fF to na
xmbb0 nb ab0 bit0 vss sg13_lv_nmos w=0.6u l=0.13u ng=2     $ as xmba0
xmsbit0 bit0 s bb vss sg13_lv_nmos w=0.8u l=0.13u ng=2     $ 0.8 um per unit
xmzbit0 bit0 z vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2    $ 0.4 um per unit
xcbank0_0 bit0 vss cap_cmim w=3.6u l=3.6u                  $ matched unit

* bank bit 1, 2 units
xmba1 na a1 bit1 vss sg13_lv_nmos w=1.2u l=0.13u ng=2      $ scaled with the bit, equal tau per unit
xmbb1 nb ab1 bit1 vss sg13_lv_nmos w=1.2u l=0.13u ng=2     $ as xmba1
xmsbit1 bit1 s bb vss sg13_lv_nmos w=1.6u l=0.13u ng=2     $ scaled with the bit
xmzbit1 bit1 z vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2    $ scaled with the bit
xcbank1_0 bit1 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank1_1 bit1 vss cap_cmim w=3.6u l=3.6u                  $ matched unit

* bank bit 2, 4 units
xmba2 na a2 bit2 vss sg13_lv_nmos w=2.4u l=0.13u ng=2      $ scaled with the bit, equal tau per unit
xmbb2 nb ab2 bit2 vss sg13_lv_nmos w=2.4u l=0.13u ng=2     $ as xmba2
xmsbit2 bit2 s bb vss sg13_lv_nmos w=3.2u l=0.13u ng=2     $ scaled with the bit
xmzbit2 bit2 z vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2    $ scaled with the bit
xcbank2_0 bit2 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank2_1 bit2 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank2_2 bit2 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank2_3 bit2 vss cap_cmim w=3.6u l=3.6u                  $ matched unit

* bank bit 3, 8 units
xmba3 na a3 bit3 vss sg13_lv_nmos w=4.8u l=0.13u ng=2      $ scaled with the bit, equal tau per unit
xmbb3 nb ab3 bit3 vss sg13_lv_nmos w=4.8u l=0.13u ng=2     $ as xmba3
xmsbit3 bit3 s bb vss sg13_lv_nmos w=6.4u l=0.13u ng=2     $ scaled with the bit
xmzbit3 bit3 z vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2    $ scaled with the bit
xcbank3_0 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_1 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_2 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_3 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_4 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_5 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_6 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank3_7 bit3 vss cap_cmim w=3.6u l=3.6u                  $ matched unit

* bank bit 4, 16 units
xmba4 na a4 bit4 vss sg13_lv_nmos w=9.6u l=0.13u ng=2      $ scaled with the bit, equal tau per unit
xmbb4 nb ab4 bit4 vss sg13_lv_nmos w=9.6u l=0.13u ng=2     $ as xmba4
xmsbit4 bit4 s bb vss sg13_lv_nmos w=12.8u l=0.13u ng=4    $ scaled with the bit
xmzbit4 bit4 z vss vss sg13_lv_nmos w=6.4u l=0.13u ng=2    $ scaled with the bit
xcbank4_0 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_1 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_2 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_3 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_4 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_5 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_6 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_7 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_8 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_9 bit4 vss cap_cmim w=3.6u l=3.6u                  $ matched unit
xcbank4_10 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xcbank4_11 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xcbank4_12 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xcbank4_13 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xcbank4_14 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xcbank4_15 bit4 vss cap_cmim w=3.6u l=3.6u                 $ matched unit

* trim
* The trim node is sampled with the bank and emptied at z, so trim moves R_BB
* and never alpha. Each code step is 4 units, and the node carries no base
* capacitor, because the pin's conductance at the slow corners needs every
* unit that code 7 adds.

* trim bit 0, 4 units
xmtrim0 nt t0 trim0 vss sg13_lv_nmos w=12u l=0.13u ng=4    $ 3 um per unit, static, so only its junction costs
xmtrimoff0 trim0 tb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ 1 um holds an unused bit at vss
xctrim0_0 trim0 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim0_1 trim0 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim0_2 trim0 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim0_3 trim0 vss cap_cmim w=3.6u l=3.6u                 $ matched unit

* trim bit 1, 8 units
xmtrim1 nt t1 trim1 vss sg13_lv_nmos w=24u l=0.13u ng=6    $ as xmtrim0
xmtrimoff1 trim1 tb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ 1 um holds an unused bit at vss
xctrim1_0 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_1 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_2 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_3 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_4 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_5 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_6 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim1_7 trim1 vss cap_cmim w=3.6u l=3.6u                 $ matched unit

* trim bit 2, 16 units
xmtrim2 nt t2 trim2 vss sg13_lv_nmos w=48u l=0.13u ng=12   $ as xmtrim0
xmtrimoff2 trim2 tb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ 1 um holds an unused bit at vss
xctrim2_0 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_1 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_2 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_3 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_4 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_5 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_6 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_7 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_8 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_9 trim2 vss cap_cmim w=3.6u l=3.6u                 $ matched unit
xctrim2_10 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit
xctrim2_11 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit
xctrim2_12 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit
xctrim2_13 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit
xctrim2_14 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit
xctrim2_15 trim2 vss cap_cmim w=3.6u l=3.6u                $ matched unit

* 3/4 capacitors
* The 26 units and the node make 3/4 of both sides, fixed parts included.
xcca0 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca1 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca2 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca3 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca4 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca5 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca6 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca7 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca8 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca9 ca vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xcca10 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca11 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca12 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca13 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca14 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca15 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca16 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca17 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca18 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca19 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca20 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca21 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca22 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca23 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca24 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xcca25 ca vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb0 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb1 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb2 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb3 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb4 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb5 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb6 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb7 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb8 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb9 cb vss cap_cmim w=3.6u l=3.6u                        $ matched unit
xccb10 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb11 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb12 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb13 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb14 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb15 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb16 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb17 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb18 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb19 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb20 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb21 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb22 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb23 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb24 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit
xccb25 cb vss cap_cmim w=3.6u l=3.6u                       $ matched unit

.ends beam_slice

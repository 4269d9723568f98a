* Summing buses

.subckt beam_sum out0 out1 out2 out3 bbip bbqp bbin bbqn vss
* I+ bus
xcw0a out0 vss cparasitic c=20f   $ 200 um of 2 um Metal5 over the slice column
Rw0 out0 bbip 4                  $ 400 um of 2 um Metal5 at about 20 mohm/sq
xcw0b bbip vss cparasitic c=20f   $ 200 um to the element edge
* Q+ bus
xcw1a out1 vss cparasitic c=20f   $ as the I+ bus
Rw1 out1 bbqp 4                  $ as the I+ bus
xcw1b bbqp vss cparasitic c=20f   $ as the I+ bus
* I- bus
xcw2a out2 vss cparasitic c=20f   $ as the I+ bus
Rw2 out2 bbin 4                  $ as the I+ bus
xcw2b bbin vss cparasitic c=20f   $ as the I+ bus
* Q- bus
xcw3a out3 vss cparasitic c=20f   $ as the I+ bus
Rw3 out3 bbqn 4                  $ as the I+ bus
xcw3b bbqn vss cparasitic c=20f   $ as the I+ bus
.ends beam_sum

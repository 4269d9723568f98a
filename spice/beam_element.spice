* Beam element

.subckt beam_element rf lop lon lorst a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 bbip bbin bbqp bbqn vdd vss

* clock path
xdivider lop lon lorst i ib q qb vdd vss beam_divider
xphases i ib q qb ph0 ph1 ph2 ph3 vdd vss beam_phases
xcwi i vss cparasitic c=10f     $ 100 um from divider to AND gates
xcwib ib vss cparasitic c=10f   $ as i
xcwq q vss cparasitic c=10f     $ as i
xcwqb qb vss cparasitic c=10f   $ as i
xcwph0 ph0 vss cparasitic c=60f  $ 300 um of Metal2 to the mixer and eight slices
xcwph1 ph1 vss cparasitic c=60f  $ as ph0
xcwph2 ph2 vss cparasitic c=60f  $ as ph0
xcwph3 ph3 vss cparasitic c=60f  $ as ph0

* mixer
xmixer rf bb0 bb1 bb2 bb3 ph0 ph1 ph2 ph3 vss beam_mixer

* slices a and b of each path
xslice0a bb0 ph1 ph2 ph3 ph0 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad1 quad2 quad3 quad0 out0 out1 out2 out3 vdd vss beam_slice
xslice0b bb0 ph3 ph0 ph1 ph2 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad1 quad2 quad3 quad0 out0 out1 out2 out3 vdd vss beam_slice
xslice1a bb1 ph2 ph3 ph0 ph1 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad2 quad3 quad0 quad1 out0 out1 out2 out3 vdd vss beam_slice
xslice1b bb1 ph0 ph1 ph2 ph3 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad2 quad3 quad0 quad1 out0 out1 out2 out3 vdd vss beam_slice
xslice2a bb2 ph3 ph0 ph1 ph2 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad0 quad1 quad2 out0 out1 out2 out3 vdd vss beam_slice
xslice2b bb2 ph1 ph2 ph3 ph0 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad0 quad1 quad2 out0 out1 out2 out3 vdd vss beam_slice
xslice3a bb3 ph0 ph1 ph2 ph3 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad0 quad1 quad2 quad3 out0 out1 out2 out3 vdd vss beam_slice
xslice3b bb3 ph2 ph3 ph0 ph1 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad0 quad1 quad2 quad3 out0 out1 out2 out3 vdd vss beam_slice

* buses
xsum out0 out1 out2 out3 bbip bbqp bbin bbqn vss beam_sum
.ends beam_element

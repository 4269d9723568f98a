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

* summing wires of three elements
xsum0 out0 out1 out2 out3 bbip bbqp bbin bbqn vss beam_sum
xsum1 out0 out1 out2 out3 bbip bbqp bbin bbqn vss beam_sum
xsum2 out0 out1 out2 out3 bbip bbqp bbin bbqn vss beam_sum

* 3/4 capacitors of three idle elements, per bus and phase
* The three elements are held at bank code 0 with no signal, and each branch
* is drawn once for one and a half of them on each side (m=1.5), which keeps
* the charge and time constants of separate branches at a fraction of the
* devices. Each side copies the extracted slice: the 26 units, the node's
* wiring to every other net as one capacitor to vss, and the steering,
* output, quadrant and empty switches with their extracted junctions. At r
* the capacitor meets its bank side, emptied at z and sampled from a silent
* bb at s, which takes most of the residue that z leaves behind.
* branches: begin (written by tcl/gen_idle.tcl from build/extracted/beam_slice_merged.spice; do not edit)
xc00a c00a vss cap_cmim w=1.811689u l=278.988311u
Cwire00a c00a vss 119.56f
xmr00a c00a gate3 n00a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren00a n00a vss 12.91f
xmjn00a n00a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn00a n00a gate2 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn00a n00a gate1 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo00a c00a gate0 x00a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq00a x00a hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz00a c00a gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc00b c00b vss cap_cmim w=1.811689u l=278.988311u
Cwire00b c00b vss 116.20f
xmr00b c00b gate3 n00b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn00b n00b vss cap_cmim w=1.809783u l=332.990217u
Cwiren00b n00b vss 235.72f
xmjn00b n00b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn00b n00b gate2 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn00b n00b gate1 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo00b c00b gate0 x00b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq00b x00b hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz00b c00b gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc01a c01a vss cap_cmim w=1.811689u l=278.988311u
Cwire01a c01a vss 119.56f
xmr01a c01a gate3 n01a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren01a n01a vss 12.91f
xmjn01a n01a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn01a n01a gate2 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn01a n01a gate1 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo01a c01a gate0 x01a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq01a x01a hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz01a c01a gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc01b c01b vss cap_cmim w=1.811689u l=278.988311u
Cwire01b c01b vss 116.20f
xmr01b c01b gate3 n01b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn01b n01b vss cap_cmim w=1.809783u l=332.990217u
Cwiren01b n01b vss 235.72f
xmjn01b n01b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn01b n01b gate2 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn01b n01b gate1 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo01b c01b gate0 x01b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq01b x01b hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz01b c01b gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc02a c02a vss cap_cmim w=1.811689u l=278.988311u
Cwire02a c02a vss 119.56f
xmr02a c02a gate3 n02a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren02a n02a vss 12.91f
xmjn02a n02a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn02a n02a gate2 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn02a n02a gate1 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo02a c02a gate0 x02a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq02a x02a hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz02a c02a gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc02b c02b vss cap_cmim w=1.811689u l=278.988311u
Cwire02b c02b vss 116.20f
xmr02b c02b gate3 n02b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn02b n02b vss cap_cmim w=1.809783u l=332.990217u
Cwiren02b n02b vss 235.72f
xmjn02b n02b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn02b n02b gate2 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn02b n02b gate1 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo02b c02b gate0 x02b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq02b x02b hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz02b c02b gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc03a c03a vss cap_cmim w=1.811689u l=278.988311u
Cwire03a c03a vss 119.56f
xmr03a c03a gate3 n03a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren03a n03a vss 12.91f
xmjn03a n03a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn03a n03a gate2 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn03a n03a gate1 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo03a c03a gate0 x03a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq03a x03a hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz03a c03a gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc03b c03b vss cap_cmim w=1.811689u l=278.988311u
Cwire03b c03b vss 116.20f
xmr03b c03b gate3 n03b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn03b n03b vss cap_cmim w=1.809783u l=332.990217u
Cwiren03b n03b vss 235.72f
xmjn03b n03b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn03b n03b gate2 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn03b n03b gate1 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo03b c03b gate0 x03b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq03b x03b hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz03b c03b gate1 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc10a c10a vss cap_cmim w=1.811689u l=278.988311u
Cwire10a c10a vss 119.56f
xmr10a c10a gate0 n10a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren10a n10a vss 12.91f
xmjn10a n10a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn10a n10a gate3 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn10a n10a gate2 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo10a c10a gate1 x10a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq10a x10a hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz10a c10a gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc10b c10b vss cap_cmim w=1.811689u l=278.988311u
Cwire10b c10b vss 116.20f
xmr10b c10b gate0 n10b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn10b n10b vss cap_cmim w=1.809783u l=332.990217u
Cwiren10b n10b vss 235.72f
xmjn10b n10b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn10b n10b gate3 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn10b n10b gate2 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo10b c10b gate1 x10b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq10b x10b hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz10b c10b gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc11a c11a vss cap_cmim w=1.811689u l=278.988311u
Cwire11a c11a vss 119.56f
xmr11a c11a gate0 n11a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren11a n11a vss 12.91f
xmjn11a n11a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn11a n11a gate3 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn11a n11a gate2 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo11a c11a gate1 x11a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq11a x11a hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz11a c11a gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc11b c11b vss cap_cmim w=1.811689u l=278.988311u
Cwire11b c11b vss 116.20f
xmr11b c11b gate0 n11b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn11b n11b vss cap_cmim w=1.809783u l=332.990217u
Cwiren11b n11b vss 235.72f
xmjn11b n11b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn11b n11b gate3 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn11b n11b gate2 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo11b c11b gate1 x11b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq11b x11b hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz11b c11b gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc12a c12a vss cap_cmim w=1.811689u l=278.988311u
Cwire12a c12a vss 119.56f
xmr12a c12a gate0 n12a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren12a n12a vss 12.91f
xmjn12a n12a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn12a n12a gate3 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn12a n12a gate2 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo12a c12a gate1 x12a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq12a x12a hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz12a c12a gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc12b c12b vss cap_cmim w=1.811689u l=278.988311u
Cwire12b c12b vss 116.20f
xmr12b c12b gate0 n12b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn12b n12b vss cap_cmim w=1.809783u l=332.990217u
Cwiren12b n12b vss 235.72f
xmjn12b n12b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn12b n12b gate3 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn12b n12b gate2 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo12b c12b gate1 x12b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq12b x12b hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz12b c12b gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc13a c13a vss cap_cmim w=1.811689u l=278.988311u
Cwire13a c13a vss 119.56f
xmr13a c13a gate0 n13a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren13a n13a vss 12.91f
xmjn13a n13a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn13a n13a gate3 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn13a n13a gate2 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo13a c13a gate1 x13a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq13a x13a hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz13a c13a gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc13b c13b vss cap_cmim w=1.811689u l=278.988311u
Cwire13b c13b vss 116.20f
xmr13b c13b gate0 n13b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn13b n13b vss cap_cmim w=1.809783u l=332.990217u
Cwiren13b n13b vss 235.72f
xmjn13b n13b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn13b n13b gate3 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn13b n13b gate2 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo13b c13b gate1 x13b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq13b x13b hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz13b c13b gate2 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc20a c20a vss cap_cmim w=1.811689u l=278.988311u
Cwire20a c20a vss 119.56f
xmr20a c20a gate1 n20a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren20a n20a vss 12.91f
xmjn20a n20a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn20a n20a gate0 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn20a n20a gate3 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo20a c20a gate2 x20a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq20a x20a hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz20a c20a gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc20b c20b vss cap_cmim w=1.811689u l=278.988311u
Cwire20b c20b vss 116.20f
xmr20b c20b gate1 n20b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn20b n20b vss cap_cmim w=1.809783u l=332.990217u
Cwiren20b n20b vss 235.72f
xmjn20b n20b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn20b n20b gate0 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn20b n20b gate3 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo20b c20b gate2 x20b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq20b x20b hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz20b c20b gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc21a c21a vss cap_cmim w=1.811689u l=278.988311u
Cwire21a c21a vss 119.56f
xmr21a c21a gate1 n21a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren21a n21a vss 12.91f
xmjn21a n21a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn21a n21a gate0 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn21a n21a gate3 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo21a c21a gate2 x21a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq21a x21a hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz21a c21a gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc21b c21b vss cap_cmim w=1.811689u l=278.988311u
Cwire21b c21b vss 116.20f
xmr21b c21b gate1 n21b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn21b n21b vss cap_cmim w=1.809783u l=332.990217u
Cwiren21b n21b vss 235.72f
xmjn21b n21b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn21b n21b gate0 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn21b n21b gate3 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo21b c21b gate2 x21b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq21b x21b hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz21b c21b gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc22a c22a vss cap_cmim w=1.811689u l=278.988311u
Cwire22a c22a vss 119.56f
xmr22a c22a gate1 n22a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren22a n22a vss 12.91f
xmjn22a n22a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn22a n22a gate0 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn22a n22a gate3 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo22a c22a gate2 x22a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq22a x22a hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz22a c22a gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc22b c22b vss cap_cmim w=1.811689u l=278.988311u
Cwire22b c22b vss 116.20f
xmr22b c22b gate1 n22b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn22b n22b vss cap_cmim w=1.809783u l=332.990217u
Cwiren22b n22b vss 235.72f
xmjn22b n22b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn22b n22b gate0 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn22b n22b gate3 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo22b c22b gate2 x22b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq22b x22b hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz22b c22b gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc23a c23a vss cap_cmim w=1.811689u l=278.988311u
Cwire23a c23a vss 119.56f
xmr23a c23a gate1 n23a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren23a n23a vss 12.91f
xmjn23a n23a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn23a n23a gate0 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn23a n23a gate3 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo23a c23a gate2 x23a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq23a x23a hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz23a c23a gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc23b c23b vss cap_cmim w=1.811689u l=278.988311u
Cwire23b c23b vss 116.20f
xmr23b c23b gate1 n23b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn23b n23b vss cap_cmim w=1.809783u l=332.990217u
Cwiren23b n23b vss 235.72f
xmjn23b n23b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn23b n23b gate0 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn23b n23b gate3 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo23b c23b gate2 x23b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq23b x23b hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz23b c23b gate3 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc30a c30a vss cap_cmim w=1.811689u l=278.988311u
Cwire30a c30a vss 119.56f
xmr30a c30a gate2 n30a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren30a n30a vss 12.91f
xmjn30a n30a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn30a n30a gate1 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn30a n30a gate0 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo30a c30a gate3 x30a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq30a x30a hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz30a c30a gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc30b c30b vss cap_cmim w=1.811689u l=278.988311u
Cwire30b c30b vss 116.20f
xmr30b c30b gate2 n30b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn30b n30b vss cap_cmim w=1.809783u l=332.990217u
Cwiren30b n30b vss 235.72f
xmjn30b n30b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn30b n30b gate1 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn30b n30b gate0 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo30b c30b gate3 x30b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq30b x30b hold out0 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz30b c30b gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc31a c31a vss cap_cmim w=1.811689u l=278.988311u
Cwire31a c31a vss 119.56f
xmr31a c31a gate2 n31a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren31a n31a vss 12.91f
xmjn31a n31a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn31a n31a gate1 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn31a n31a gate0 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo31a c31a gate3 x31a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq31a x31a hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz31a c31a gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc31b c31b vss cap_cmim w=1.811689u l=278.988311u
Cwire31b c31b vss 116.20f
xmr31b c31b gate2 n31b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn31b n31b vss cap_cmim w=1.809783u l=332.990217u
Cwiren31b n31b vss 235.72f
xmjn31b n31b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn31b n31b gate1 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn31b n31b gate0 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo31b c31b gate3 x31b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq31b x31b hold out1 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz31b c31b gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc32a c32a vss cap_cmim w=1.811689u l=278.988311u
Cwire32a c32a vss 119.56f
xmr32a c32a gate2 n32a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren32a n32a vss 12.91f
xmjn32a n32a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn32a n32a gate1 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn32a n32a gate0 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo32a c32a gate3 x32a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq32a x32a hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz32a c32a gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc32b c32b vss cap_cmim w=1.811689u l=278.988311u
Cwire32b c32b vss 116.20f
xmr32b c32b gate2 n32b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn32b n32b vss cap_cmim w=1.809783u l=332.990217u
Cwiren32b n32b vss 235.72f
xmjn32b n32b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn32b n32b gate1 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn32b n32b gate0 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo32b c32b gate3 x32b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq32b x32b hold out2 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz32b c32b gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc33a c33a vss cap_cmim w=1.811689u l=278.988311u
Cwire33a c33a vss 119.56f
xmr33a c33a gate2 n33a vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
Cwiren33a n33a vss 12.91f
xmjn33a n33a vss vss vss sg13_lv_nmos w=1.86e-05 l=1.3e-07 ng=10 ad=3.534e-12 as=3.534e-12 pd=2.24e-05 ps=2.24e-05 m=1.5
xmsn33a n33a gate1 vss vss sg13_lv_nmos w=1.1e-06 l=1.3e-07 ng=2 ad=2.09e-13 as=3.74e-13 pd=1.86e-06 ps=3.56e-06 m=1.5
xmzn33a n33a gate0 vss vss sg13_lv_nmos w=6e-07 l=1.3e-07 ng=2 ad=1.14e-13 as=2.04e-13 pd=1.36e-06 ps=2.56e-06 m=1.5
xmo33a c33a gate3 x33a vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq33a x33a hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz33a c33a gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
xc33b c33b vss cap_cmim w=1.811689u l=278.988311u
Cwire33b c33b vss 116.20f
xmr33b c33b gate2 n33b vss sg13_lv_nmos w=1.56e-05 l=1.3e-07 ng=4 ad=4.134e-12 as=2.964e-12 pd=2.552e-05 ps=1.712e-05 m=1.5
xcn33b n33b vss cap_cmim w=1.809783u l=332.990217u
Cwiren33b n33b vss 235.72f
xmjn33b n33b vss vss vss sg13_lv_nmos w=5.58e-05 l=1.3e-07 ng=30 ad=1.618e-11 as=1.618e-11 pd=0.0001104 ps=0.0001104 m=1.5
xmsn33b n33b gate1 vss vss sg13_lv_nmos w=2.59e-05 l=1.3e-07 ng=14 ad=4.921e-12 as=7.846e-12 pd=3.122e-05 ps=5.432e-05 m=1.5
xmzn33b n33b gate0 vss vss sg13_lv_nmos w=1.3e-05 l=1.3e-07 ng=12 ad=2.512e-12 as=4.492e-12 pd=1.788e-05 ps=3.468e-05 m=1.5
xmo33b c33b gate3 x33b vss sg13_lv_nmos w=3e-05 l=1.3e-07 ng=6 ad=7.2e-12 as=5.7e-12 pd=4.288e-05 ps=3.228e-05 m=1.5
xmq33b x33b hold out3 vss sg13_lv_nmos w=2.4e-05 l=1.3e-07 ng=6 ad=4.56e-12 as=5.76e-12 pd=2.628e-05 ps=3.488e-05 m=1.5
xmz33b c33b gate0 vss vss sg13_lv_nmos w=1.2e-05 l=1.3e-07 ng=4 ad=3.18e-12 as=2.28e-12 pd=2.012e-05 ps=1.352e-05 m=1.5
* branches: end

.ends beam_idle

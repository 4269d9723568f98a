* Quadrature phase generator

* Drive one phase line
* The NMOS is the larger device on purpose. It ends each phase, and the gap
* to the next phase is the margin by which this edge beats the rising one.
.subckt beam_phases_final in out vdd vss
xfn out in vss vss sg13_lv_nmos w=230u l=0.13u ng=58 $ ends the phase ahead of the next one at every corner
xfp out in vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50 $ 95% of vdd at ss_hot into the switch gates of the element and 60 fF of wire
.ends beam_phases_final

* Buffer one clock line
* Three stages, so the output is the complement of the input. The first two
* stage ratios hold the buffered duty so that the pulse width moves little
* between corners with 56 ps input edges.
.subckt beam_phases_buffer in out vdd vss
xn1 mid1 in vss vss sg13_lv_nmos w=7u l=0.13u ng=2 $ input load under 40 fF, ratio sets the duty at ss
xp1 mid1 in vdd vdd sg13_lv_pmos w=17u l=0.13u ng=5 $ input load under 40 fF
xn2 mid2 mid1 vss vss sg13_lv_nmos w=22u l=0.13u ng=6 $ taper of 2.6
xp2 mid2 mid1 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=9 $ weak on purpose, evens the pulse width of tt and ss
xn3 out mid2 vss vss sg13_lv_nmos w=81u l=0.13u ng=20 $ taper of 3.7, strong so that a phase ends in time with slow NMOS and fast PMOS
xp3 out mid2 vdd vdd sg13_lv_pmos w=135u l=0.13u ng=34 $ drives a rise and a fall input, 330 um of gate
.ends beam_phases_buffer

* Form and drive one phase
* The rise input starts the phase from the top of the stack, next to pre.
* Its PMOS only holds pre high while both inputs are low, because the fall
* input's PMOS always ends the phase first.
.subckt beam_phases_gate rise fall ph vgate vfinal vss
xgn1 pre rise stack vss sg13_lv_nmos w=87u l=0.13u ng=22 $ pre bottoms out at ss_hot, so the final PMOS gets a full pulse
xgn2 stack fall vss vss sg13_lv_nmos w=87u l=0.13u ng=22 $ as xgn1
xgpr pre rise vgate vgate sg13_lv_pmos w=4u l=0.13u ng=1 $ keeper only
xgpf pre fall vgate vgate sg13_lv_pmos w=150u l=0.13u ng=38 $ ends the pulse at pre ahead of the next stack, sets most of the gap
xwpre pre vss cparasitic c=5f
xfinal pre ph vfinal vss beam_phases_final
.ends beam_phases_gate

* Generate four 25% phases, one supply per stage
* beam_phases ties the three supplies together. The phases bench drives each
* from its own source to read the power of each stage.
.subckt beam_phases_stages i ib q qb ph0 ph1 ph2 ph3 vbuffer vgate vfinal vss

* buffer each clock into its complement
xbufib ib i_buf vbuffer vss beam_phases_buffer
xbufi i ib_buf vbuffer vss beam_phases_buffer
xbufqb qb q_buf vbuffer vss beam_phases_buffer
xbufq q qb_buf vbuffer vss beam_phases_buffer
xwi i_buf vss cparasitic c=20f
xwib ib_buf vss cparasitic c=20f
xwq q_buf vss cparasitic c=20f
xwqb qb_buf vss cparasitic c=20f

* form the phases, one rise and one fall input on every clock line
xgate0 i_buf qb_buf ph0 vgate vfinal vss beam_phases_gate
xgate1 q_buf i_buf ph1 vgate vfinal vss beam_phases_gate
xgate2 ib_buf q_buf ph2 vgate vfinal vss beam_phases_gate
xgate3 qb_buf ib_buf ph3 vgate vfinal vss beam_phases_gate

.ends beam_phases_stages

* Generate four 25% phases
.subckt beam_phases i ib q qb ph0 ph1 ph2 ph3 vdd vss
xstages i ib q qb ph0 ph1 ph2 ph3 vdd vdd vdd vss beam_phases_stages
.ends beam_phases

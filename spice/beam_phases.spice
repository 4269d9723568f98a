* Quadrature phase generator

* Drive one phase line
* The idle load hangs a copy of this stage on pre_k, so both use this subcircuit.
.subckt beam_phases_final in out vdd vss
xfn out in vss vss sg13_lv_nmos w=160u l=0.13u ng=40 $ 25 ps fall at tt into 0.96 pF of switch gates, the edge that opens the gap
xfp out in vdd vdd sg13_lv_pmos w=230u l=0.13u ng=58 $ 42 ps rise at tt, still reaches 96% of vdd at ss_hot
.ends beam_phases_final

* Buffer one clock line
* The stage ratios hold the output duty within 3.5 ps of half at every corner.
* Keep them balanced, because a duty error moves every phase gap by one to two
* times as much.
.subckt beam_phases_buffer in out vdd vss
xn1 mid1 in vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2 $ keeps the load on the divider near 40 fF
xp1 mid1 in vdd vdd sg13_lv_pmos w=17u l=0.13u ng=5 $ duty balance of the buffer
xn2 mid2 mid1 vss vss sg13_lv_nmos w=19u l=0.13u ng=5 $ taper of 2.5
xp2 mid2 mid1 vdd vdd sg13_lv_pmos w=42u l=0.13u ng=11 $ taper of 2.5
xn3 mid3 mid2 vss vss sg13_lv_nmos w=47.5u l=0.13u ng=12 $ taper of 2.5
xp3 mid3 mid2 vdd vdd sg13_lv_pmos w=109u l=0.13u ng=28 $ duty balance of the buffer
xn4 out mid3 vss vss sg13_lv_nmos w=119u l=0.13u ng=30 $ drives two NAND inputs (0.8 pF) in 33 ps at tt
xp4 out mid3 vdd vdd sg13_lv_pmos w=262u l=0.13u ng=66 $ drives two NAND inputs (0.8 pF) in 35 ps at tt
.ends beam_phases_buffer

* Form one phase
* The rise input starts the phase from the bottom of the NAND stack and the
* fall input ends it from the top.
.subckt beam_phases_path rise fall ph pre vdd vss
xgn1 nand fall stack vss sg13_lv_nmos w=140u l=0.13u ng=35 $ stack strong enough that the 104 ps pulse keeps full swing at ss_hot
xgn2 stack rise vss vss sg13_lv_nmos w=140u l=0.13u ng=35 $ stack strong enough that the 104 ps pulse keeps full swing at ss_hot
xgp1 nand rise vdd vdd sg13_lv_pmos w=140u l=0.13u ng=35 $ pull-up as fast as the stack at ss_hot
xgp2 nand fall vdd vdd sg13_lv_pmos w=140u l=0.13u ng=35 $ pull-up as fast as the stack at ss_hot
xan and nand vss vss sg13_lv_nmos w=100u l=0.13u ng=25 $ fanout of 2 into the pre driver
xap and nand vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50 $ fanout of 2 into the pre driver
xbn pre and vss vss sg13_lv_nmos w=130u l=0.13u ng=33 $ weak pull-down delays the phase rise and sets most of the gap
xbp pre and vdd vdd sg13_lv_pmos w=360u l=0.13u ng=90 $ drives the final stage
xfinal pre ph vdd vss beam_phases_final

* add estimated wiring
xwnand nand vss cparasitic c=5f
xwand and vss cparasitic c=10f
xwpre pre vss cparasitic c=30f
xwph ph vss cparasitic c=20f
.ends beam_phases_path

* Generate four 25% phases
.subckt beam_phases i ib q qb ph0 ph1 ph2 ph3 vdd vss

* buffer the clock lines
xbufi i i_buf vdd vss beam_phases_buffer
xbufib ib ib_buf vdd vss beam_phases_buffer
xbufq q q_buf vdd vss beam_phases_buffer
xbufqb qb qb_buf vdd vss beam_phases_buffer

* add estimated wiring to two gates each
xwi i_buf vss cparasitic c=20f
xwib ib_buf vss cparasitic c=20f
xwq q_buf vss cparasitic c=20f
xwqb qb_buf vss cparasitic c=20f

* form the phases with equal loads on every clock line
xpath0 i_buf qb_buf ph0 pre0 vdd vss beam_phases_path
xpath1 q_buf i_buf ph1 pre1 vdd vss beam_phases_path
xpath2 ib_buf q_buf ph2 pre2 vdd vss beam_phases_path
xpath3 qb_buf ib_buf ph3 pre3 vdd vss beam_phases_path

.ends beam_phases

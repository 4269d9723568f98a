* Four live elements on shared buses

.options klu
.param f_lo=2.4g f_if=37.5meg rf_amp=0.02 rf_phase=0 lorst_off=0.98n vdd_start={0.7*vdd} vdd_ramp=0.3n
.param f_rf={f_lo+f_if}

* one supply for all four, ramped as in the single-element rig
Vdd vdd 0 pwl(0 {vdd_start} {vdd_ramp} {vdd})

* shared static lines and reset, driven through 1 kohm as in the single-element rig
Vlorst lorst_source 0 pwl(0 {vdd} {lorst_off} {vdd} {lorst_off+20p} 0)
Rlorst lorst_source lorst 1k
Ra4 a4_source a4 1k
Ra3 a3_source a3 1k
Ra2 a2_source a2 1k
Ra1 a1_source a1 1k
Ra0 a0_source a0 1k
Rab4 ab4_source ab4 1k
Rab3 ab3_source ab3 1k
Rab2 ab2_source ab2 1k
Rab1 ab1_source ab1 1k
Rab0 ab0_source ab0 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rtb2 tb2_source tb2 1k
Rtb1 tb1_source tb1 1k
Rtb0 tb0_source tb0 1k
Rquad3 quad3_source quad3 1k
Rquad2 quad2_source quad2 1k
Rquad1 quad1_source quad1 1k
Rquad0 quad0_source quad0 1k

* each element with its own LO and RF sources, all in phase
.subckt live_element a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 lorst bbip bbin bbqp bbqn vdd vss
Vlop lop_source vss sin(0 0.3 {2*f_lo} 0 0 0)
Rlop lop_source lop 50
Vlon lon_source vss sin(0 0.3 {2*f_lo} 0 0 180)
Rlon lon_source lon 50
Vrf rf_source vss sin(0 {rf_amp} {f_rf} 0 0 {rf_phase})
Rrf rf_source rf_sense 50
Vrfsense rf_sense rf 0
xpad rf vss cparasitic c=150f
xelement rf lop lon lorst a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 bbip bbin bbqp bbqn vdd vss beam_element
.ends live_element

xlive0 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0 quad3 quad2 quad1 quad0 lorst
+ bbip bbin bbqp bbqn vdd 0 live_element
xlive1 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0 quad3 quad2 quad1 quad0 lorst
+ bbip bbin bbqp bbqn vdd 0 live_element
xlive2 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0 quad3 quad2 quad1 quad0 lorst
+ bbip bbin bbqp bbqn vdd 0 live_element
xlive3 a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0 quad3 quad2 quad1 quad0 lorst
+ bbip bbin bbqp bbqn vdd 0 live_element

* the next stage on each bus
xnext0 bbip 0 cap_cmim w=14.1u l=14.1u  $ 300 fF of the next stage
xnext1 bbqp 0 cap_cmim w=14.1u l=14.1u
xnext2 bbin 0 cap_cmim w=14.1u l=14.1u
xnext3 bbqn 0 cap_cmim w=14.1u l=14.1u

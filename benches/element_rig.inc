* Element rig

* solver
* The sparse solver spends most of an element run factoring; KLU cuts the
* transient time by more than half. The noise decks do not use this rig,
* because KLU breaks .noise.
.options klu

* tolerance
* At reltol 2e-3 an element run takes 21% fewer time points than at the
* default, and the bus voltage over one window moves by 0.6%; method=trap saved
* as much but moved it by 1.4%.
.options reltol=2e-3

* defaults, overridden by the deck that includes the rig
.param f_lo=2.4g f_if=75meg rf_amp=0.02 rf_phase=0 lorst_off=2.023n vdd_start=0 vdd_ramp=0.5n
.param f_rf={f_lo+f_if}

* supplies, ramped from zero
* The operating point of the whole element at the full supply does not
* converge at ss_cold, and ngspice then falls back to a transient start that
* leaves the bus offset decaying for 10 ns. From zero the operating point is
* trivial, and the clock path runs in order about 1.3 ns after lorst falls
* at every corner, 50 ps before the rising LO edge at 2.083 ns.
Vdd vdd 0 pwl(0 {vdd_start} {vdd_ramp} {vdd})

* LO from two 50 ohm sources in antiphase
Vlop lop_source 0 sin(0 0.3 {2*f_lo} 0 0 0)
Rlop lop_source lop 50
Vlon lon_source 0 sin(0 0.3 {2*f_lo} 0 0 180)
Rlon lon_source lon 50

* divider reset, released once
Vlorst lorst_source 0 pwl(0 {vdd} {lorst_off} {vdd} {lorst_off+20p} 0)
Rlorst lorst_source lorst 1k

* RF from 50 ohm, with the pad estimate at the pin
Vrf rf_source 0 sin(0 {rf_amp} {f_rf} 0 0 {rf_phase})
Rrf rf_source rf_sense 50
Vrfsense rf_sense rf 0
xpad rf 0 cparasitic c=150f

* static control lines through 1 kohm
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

* element under test
xdut rf lop lon lorst a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 bbip bbin bbqp bbqn vdd 0 beam_element

* three idle elements and the next stage on each bus
xidle bbip bbqp bbin bbqn xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3 vdd 0 beam_idle
xnext0 bbip 0 cap_cmim w=14.1u l=14.1u  $ 300 fF of the next stage
xnext1 bbqp 0 cap_cmim w=14.1u l=14.1u
xnext2 bbin 0 cap_cmim w=14.1u l=14.1u
xnext3 bbqn 0 cap_cmim w=14.1u l=14.1u

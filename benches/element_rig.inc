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

* supply, ramped from zero
* The clock path runs in order about 1.3 ns after lorst falls at every
* corner, 50 ps before the rising LO edge at 2.083 ns.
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

* static control lines through 1 kohm, rising with the supply
* Each line is its source scaled by v(vdd)/vdd, as the output of logic on vdd.
* A gate held high at 0 V supply leaks into the floating capacitor nodes of
* the slices, which then rest 0.1 to 0.2 V up at tt, and at ss_cold the
* operating point fails and ngspice falls back to a transient start.
Ba4 a4_supplied 0 v=v(a4_source)*v(vdd)/{vdd}
Ra4 a4_supplied a4 1k
Ba3 a3_supplied 0 v=v(a3_source)*v(vdd)/{vdd}
Ra3 a3_supplied a3 1k
Ba2 a2_supplied 0 v=v(a2_source)*v(vdd)/{vdd}
Ra2 a2_supplied a2 1k
Ba1 a1_supplied 0 v=v(a1_source)*v(vdd)/{vdd}
Ra1 a1_supplied a1 1k
Ba0 a0_supplied 0 v=v(a0_source)*v(vdd)/{vdd}
Ra0 a0_supplied a0 1k
Bab4 ab4_supplied 0 v=v(ab4_source)*v(vdd)/{vdd}
Rab4 ab4_supplied ab4 1k
Bab3 ab3_supplied 0 v=v(ab3_source)*v(vdd)/{vdd}
Rab3 ab3_supplied ab3 1k
Bab2 ab2_supplied 0 v=v(ab2_source)*v(vdd)/{vdd}
Rab2 ab2_supplied ab2 1k
Bab1 ab1_supplied 0 v=v(ab1_source)*v(vdd)/{vdd}
Rab1 ab1_supplied ab1 1k
Bab0 ab0_supplied 0 v=v(ab0_source)*v(vdd)/{vdd}
Rab0 ab0_supplied ab0 1k
Bt2 t2_supplied 0 v=v(t2_source)*v(vdd)/{vdd}
Rt2 t2_supplied t2 1k
Bt1 t1_supplied 0 v=v(t1_source)*v(vdd)/{vdd}
Rt1 t1_supplied t1 1k
Bt0 t0_supplied 0 v=v(t0_source)*v(vdd)/{vdd}
Rt0 t0_supplied t0 1k
Btb2 tb2_supplied 0 v=v(tb2_source)*v(vdd)/{vdd}
Rtb2 tb2_supplied tb2 1k
Btb1 tb1_supplied 0 v=v(tb1_source)*v(vdd)/{vdd}
Rtb1 tb1_supplied tb1 1k
Btb0 tb0_supplied 0 v=v(tb0_source)*v(vdd)/{vdd}
Rtb0 tb0_supplied tb0 1k
Bquad3 quad3_supplied 0 v=v(quad3_source)*v(vdd)/{vdd}
Rquad3 quad3_supplied quad3 1k
Bquad2 quad2_supplied 0 v=v(quad2_source)*v(vdd)/{vdd}
Rquad2 quad2_supplied quad2 1k
Bquad1 quad1_supplied 0 v=v(quad1_source)*v(vdd)/{vdd}
Rquad1 quad1_supplied quad1 1k
Bquad0 quad0_supplied 0 v=v(quad0_source)*v(vdd)/{vdd}
Rquad0 quad0_supplied quad0 1k

* element under test
xdut rf lop lon lorst a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 bbip bbin bbqp bbqn vdd 0 beam_element

* three idle elements and the next stage on each bus
xidle bbip bbqp bbin bbqn xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3 vdd 0 beam_idle
xnext0 bbip 0 cap_cmim w=14.1u l=14.1u  $ 300 fF of the next stage
xnext1 bbqp 0 cap_cmim w=14.1u l=14.1u
xnext2 bbin 0 cap_cmim w=14.1u l=14.1u
xnext3 bbqn 0 cap_cmim w=14.1u l=14.1u

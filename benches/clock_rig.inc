* Clock rig

* The element rig without the idle load. The idle load runs its own clock
* path on vddidle, so it leaves the element's phase lines alone and would
* only double the run.

* solver and tolerance, as in the element rig
.options klu
.options reltol=2e-3

* defaults, overridden by the deck that includes the rig
.param f_lo=2.4g f_if=75meg rf_amp=0 rf_phase=0 lorst_off=2.023n vdd_start=0 vdd_ramp=0.5n
.param f_rf={f_lo+f_if}

* supply, ramped from zero
Vdd vdd 0 pwl(0 {vdd_start} {vdd_ramp} {vdd})

* LO from two 50 ohm sources in antiphase
Vlop lop_source 0 sin(0 0.3 {2*f_lo} 0 0 0)
Rlop lop_source lop 50
Vlon lon_source 0 sin(0 0.3 {2*f_lo} 0 0 180)
Rlon lon_source lon 50

* divider reset, released once
Vlorst lorst_source 0 pwl(0 {vdd} {lorst_off} {vdd} {lorst_off+20p} 0)
Rlorst lorst_source lorst 1k

* RF pin held through 50 ohm, with the pad estimate
Vrf rf_source 0 sin(0 {rf_amp} {f_rf} 0 0 {rf_phase})
Rrf rf_source rf 50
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

* element under test and the next stage on each bus
xdut rf lop lon lorst a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
+ quad3 quad2 quad1 quad0 bbip bbin bbqp bbqn vdd 0 beam_element
xnext0 bbip 0 cap_cmim w=14.1u l=14.1u
xnext1 bbqp 0 cap_cmim w=14.1u l=14.1u
xnext2 bbin 0 cap_cmim w=14.1u l=14.1u
xnext3 bbqn 0 cap_cmim w=14.1u l=14.1u

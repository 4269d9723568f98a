* Element start-up from a supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include ../spice/beam_divider.spice
.include ../spice/beam_phases.spice
.include ../spice/beam_mixer.spice
.include ../spice/beam_slice.spice
.include ../spice/beam_sum.spice
.include ../spice/beam_idle.spice
.include ../spice/beam_element.spice
.include element_rig.inc

* supply ramp of 1.5 ns, reset released around the rising LO edge at 3.125 ns
* lorst falls in 20 ps from lorst_off. A release from 180 to 85 ps before a
* rising edge is forbidden. The three releases put the midpoint 50 ps before
* the edge and 5 ps inside both ends of the allowed span, 80 ps before it and
* 23 ps after it.
.param vdd_start=0 vdd_ramp=1.5n lorst_off=3.065n rf_amp=0

* bank code 16, trim 4, quadrant 0, rising with the supply
Va4 a4_source 0 pwl(0 0 1.5n {vdd})
Va3 a3_source 0 0
Va2 a2_source 0 0
Va1 a1_source 0 0
Va0 a0_source 0 0
Vab4 ab4_source 0 0
Vab3 ab3_source 0 pwl(0 0 1.5n {vdd})
Vab2 ab2_source 0 pwl(0 0 1.5n {vdd})
Vab1 ab1_source 0 pwl(0 0 1.5n {vdd})
Vab0 ab0_source 0 pwl(0 0 1.5n {vdd})
Vt2 t2_source 0 pwl(0 0 1.5n {vdd})
Vt1 t1_source 0 0
Vt0 t0_source 0 0
Vtb2 tb2_source 0 0
Vtb1 tb1_source 0 pwl(0 0 1.5n {vdd})
Vtb0 tb0_source 0 pwl(0 0 1.5n {vdd})
Vquad3 quad3_source 0 0
Vquad2 quad2_source 0 0
Vquad1 quad1_source 0 0
Vquad0 quad0_source 0 pwl(0 0 1.5n {vdd})

* clock path of the other elements on its own supply
* The other elements of the array run their own divider from the same LO and
* lorst, so both rings must start on the same LO edge. Each line of the copy
* carries its wire and a fixed stand-in for the element's gate at ss_cold.
Vddarray vddarray 0 pwl(0 {vdd_start} {vdd_ramp} {vdd})
xarraydivider lop lon lorst array_i array_ib array_q array_qb vddarray 0 beam_divider
xarrayphases array_i array_ib array_q array_qb array_ph0 array_ph1 array_ph2 array_ph3
+ vddarray 0 beam_phases
xarraywi array_i 0 cparasitic c=10f
xarraywib array_ib 0 cparasitic c=10f
xarraywq array_q 0 cparasitic c=10f
xarraywqb array_qb 0 cparasitic c=10f
xarraywph0 array_ph0 0 cparasitic c=60f
xarraywph1 array_ph1 0 cparasitic c=60f
xarraywph2 array_ph2 0 cparasitic c=60f
xarraywph3 array_ph3 0 cparasitic c=60f
Carrayph0 array_ph0 0 760f
Carrayph1 array_ph1 0 760f
Carrayph2 array_ph2 0 760f
Carrayph3 array_ph3 0 760f

* looser time step
* A 20 ps step cap with trtol=20 halves the CPU and moves the edges that the
* bench reads by 14 ps at most (Design failures, Looser time step for the CPU
* budget).
.options trtol=20

* The early and late releases stop at 7 ns, because the bench reads only their
* first ph0 edge after the nominal phases have run in order for 1 ns, which is
* 5.8 ns at the latest.
.control
set wr_singlescale
save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(array_ph0)
tran 5p 8n 0 20p
wrdata startup_phases.txt v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(array_ph0)
alterparam lorst_off=3.035n
reset
tran 5p 7n 0 20p
wrdata startup_early.txt v(xdut.ph0) v(array_ph0)
alterparam lorst_off=3.138n
reset
tran 5p 7n 0 20p
wrdata startup_late.txt v(xdut.ph0) v(array_ph0)
.endc
.end

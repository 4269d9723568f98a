* Element function, codes 0 and 8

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
.include beam_codemap.inc

* bank code of step 0, trim 4, quadrant 0 then 1 at t_code8
.param b0={floor(bank0/1)-2*floor(bank0/2)} b1={floor(bank0/2)-2*floor(bank0/4)}
.param b2={floor(bank0/4)-2*floor(bank0/8)} b3={floor(bank0/8)-2*floor(bank0/16)}
.param b4={floor(bank0/16)-2*floor(bank0/32)}
.param t_code8=18.833n
Va4 a4_source 0 {vdd*b4}
Va3 a3_source 0 {vdd*b3}
Va2 a2_source 0 {vdd*b2}
Va1 a1_source 0 {vdd*b1}
Va0 a0_source 0 {vdd*b0}
Vab4 ab4_source 0 {vdd*(1-b4)}
Vab3 ab3_source 0 {vdd*(1-b3)}
Vab2 ab2_source 0 {vdd*(1-b2)}
Vab1 ab1_source 0 {vdd*(1-b1)}
Vab0 ab0_source 0 {vdd*(1-b0)}
Vt2 t2_source 0 {vdd}
Vt1 t1_source 0 0
Vt0 t0_source 0 0
Vtb2 tb2_source 0 0
Vtb1 tb1_source 0 {vdd}
Vtb0 tb0_source 0 {vdd}
Vquad3 quad3_source 0 0
Vquad2 quad2_source 0 0
Vquad1 quad1_source 0 pwl(0 0 {t_code8} 0 {t_code8+20p} {vdd})
Vquad0 quad0_source 0 pwl(0 {vdd} {t_code8} {vdd} {t_code8+20p} 0)

* supply power over 68 LO periods
Bpower power_mw 0 v=-i(Vdd)*v(vdd)*1e3
.meas tran power_mw avg v(power_mw) from=5.5n to=33.833n

.control
set wr_singlescale
save v(bbip) v(bbin) v(power_mw) v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
tran 5p 34.2n 5n
let bb_i = v(bbip) - v(bbin)
wrdata function_i.txt bb_i
wrdata function_phases.txt v(vdd) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
.endc
.end

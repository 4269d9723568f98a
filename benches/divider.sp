Divider testbench

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

.include ../spice/beam_divider.spice

.param fin=4.8g

* supply at its full value from the start
* The operating point is taken with the supply up, so its log shows whether it
* converged without falling back to a transient start.
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* LO from two 50 ohm sources in antiphase
vlop lop_source 0 sin(0 0.3 {fin} 0 0 0)
rlop lop_source lop 50
vlon lon_source 0 sin(0 0.3 {fin} 0 0 180)
rlon lon_source lon 50

* release lorst once, as in the element rig
* It crosses half supply about 50 ps before the lop rising edge at 1.042 ns, inside
* the allowed span at every corner.
vlorst lorst_source 0 pwl(0 {vdd} 0.98n {vdd} 1n 0)
rlorst lorst_source lorst 1k

xdivider lop lon lorst i ib q qb vdd 0 beam_divider

* load each output with the first stage of the phase generator
* The load inverters run from their own source, so power_mw holds the divider alone.
.subckt phase_input a vdd vss
xn y a vss vss sg13_lv_nmos w=7.5u l=0.13u ng=4
xp y a vdd vdd sg13_lv_pmos w=17u l=0.13u ng=8
xwire a vss cparasitic c=10f
.ends phase_input
xload_i i vload 0 phase_input
xload_ib ib vload 0 phase_input
xload_q q vload 0 phase_input
xload_qb qb vload 0 phase_input

* supply power over the last 24 LO periods
Bpower power_mw 0 v=-i(vdd)*v(vdd)*1e3
.meas tran power_mw avg v(power_mw) from=1.5n to=6.5n

.control
set wr_singlescale
save v(i) v(ib) v(q) v(qb) v(lorst) v(power_mw)
tran 1p 6.5n
wrdata divider_out.txt v(i) v(ib) v(q) v(qb) v(lorst)
.endc
.end

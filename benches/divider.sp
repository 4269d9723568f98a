Divider testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/beam_divider.spice

.param vdd=1.2
.param fin=4.8g
.param tlorst=3.06n

* Supply the divider and its load
vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}

* Drive the clock from 50 ohm
vlop lop_source 0 sin(0 0.3 {fin})
rlop lop_source lop 50
vlon lon_source 0 sin(0 -0.3 {fin})
rlon lon_source lon 50

* Release the reset
* Release lorst 50 ps before a lop rising edge, in the middle of the safe span. Releases from
* 205 to 105 ps before an edge start late or on either edge at some corner.
vlorst lorst_source 0 pwl(0 {vdd} {tlorst} {vdd} {tlorst+30p} 0)
rlorst lorst_source lorst 100

xdivider lop lon lorst i ib q qb vdd vss beam_divider

* Load each output with 20 fF of gates
.subckt gate_load a vdd vss
xn1 y1 a vss vss sg13_lv_nmos w=2u l=0.13u
xp1 y1 a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 y2 a vss vss sg13_lv_nmos w=2u l=0.13u
xp2 y2 a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends gate_load
xload_i i vload vss gate_load
xload_ib ib vload vss gate_load
xload_q q vload vss gate_load
xload_qb qb vload vss gate_load

.options method=gear reltol=1e-4
.save v(i) v(q) v(lop) v(lorst) i(vdd)
.tran 1p 20n

* Measure period, duty and phase over ten periods after settling
.meas tran i_rise when v(i)={vdd/2} rise=1 td=10n
.meas tran i_rise_last when v(i)={vdd/2} rise=11 td=10n
.meas tran i_fall_1 when v(i)={vdd/2} fall=1 td=10n
.meas tran i_fall_2 when v(i)={vdd/2} fall=2 td=10n
.meas tran q_rise_1 when v(q)={vdd/2} rise=1 td=10n
.meas tran q_rise_2 when v(q)={vdd/2} rise=2 td=10n
.meas tran period_ps param='(i_rise_last-i_rise)/10*1e12'
.meas tran fout_ghz param='10/(i_rise_last-i_rise)*1e-9'
.meas tran duty_i_pct param='((i_fall_1>i_rise ? i_fall_1 : i_fall_2)-i_rise)/(period_ps*1e-12)*100'
.meas tran iq_delay_ps param='((q_rise_1>i_rise ? q_rise_1 : q_rise_2)-i_rise)*1e12'

* Measure supply power over ten output periods
.meas tran supply_current avg i(vdd) from=10n to={10n+20/fin}
.meas tran power_mw param='-supply_current*vdd*1e3'

* Place the release against the next lop rising edge
.meas tran lorst_fall when v(lorst)={vdd/2} fall=1
.meas tran lop_edge when v(lop)=0 rise=1 td={tlorst}
.meas tran lorst_lead_ps param='(lop_edge-lorst_fall)*1e12'
.meas tran i_start when v(i)={vdd/2} rise=1 td={tlorst}
.meas tran start_ps param='(i_start-lop_edge)*1e12'

.end

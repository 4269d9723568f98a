Phase generator testbench

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

.param period={1/2.4g} edge=25p start={4*period}

.include ../spice/beam_phases.spice
.include ../spice/beam_mixer.spice

* supplies
vdd vdd 0 {vdd}
vidle vidle 0 {vdd}

* quadrature clock from 50 ohm
vi src_i 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vq src_q 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vib src_ib 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vqb src_qb 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
ri src_i i 50
rq src_q q 50
rib src_ib ib 50
rqb src_qb qb 50

* device under test
xphases i ib q qb ph0 ph1 ph2 ph3 pre0 pre1 pre2 pre3 vdd 0 beam_phases

* sense the charge drawn by each gate load
vsense0 ph0 gate0 0
vsense1 ph1 gate1 0
vsense2 ph2 gate2 0
vsense3 ph3 gate3 0

* mixer with its pad
xmixer rf bb0 bb1 bb2 bb3 gate0 gate1 gate2 gate3 0 beam_mixer
vrf src_rf 0 0
rrf src_rf rf 50
cpad rf 0 150f

* slice switch gates, 500 um per phase
.subckt slice_gates gate vss
xswitch vss gate vss vss sg13_lv_nmos w={500u/24} l=0.13u ng=2 m=24
.ends slice_gates
xslice0 gate0 0 slice_gates
xslice1 gate1 0 slice_gates
xslice2 gate2 0 slice_gates
xslice3 gate3 0 slice_gates

* idle copies of the final stage with their own switch load
xidle0 pre0 idle0 vidle 0 beam_phases_final
xidle1 pre1 idle1 vidle 0 beam_phases_final
xidle2 pre2 idle2 vidle 0 beam_phases_final
xidle3 pre3 idle3 vidle 0 beam_phases_final
xidleload0 idle0 0 slice_gates
xidleload1 idle1 0 slice_gates
xidleload2 idle2 0 slice_gates
xidleload3 idle3 0 slice_gates

.options method=gear reltol=1e-4
.tran 0.5p {start+4*period}

* edge times at half supply, first after start
.meas tran rise_at0 when v(gate0)={vdd/2} rise=1 td={start}
.meas tran rise_at1 when v(gate1)={vdd/2} rise=1 td={start}
.meas tran rise_at2 when v(gate2)={vdd/2} rise=1 td={start}
.meas tran rise_at3 when v(gate3)={vdd/2} rise=1 td={start}
.meas tran fall_at0 when v(gate0)={vdd/2} fall=1 td={start}
.meas tran fall_at1 when v(gate1)={vdd/2} fall=1 td={start}
.meas tran fall_at2 when v(gate2)={vdd/2} fall=1 td={start}
.meas tran fall_at3 when v(gate3)={vdd/2} fall=1 td={start}

* gaps and widths, folded into one period because the first edges after start
* can belong to different cycles
.meas tran gap01_ps param='((rise_at1-fall_at0)-period*floor((rise_at1-fall_at0)/period+0.5))*1e12'
.meas tran gap12_ps param='((rise_at2-fall_at1)-period*floor((rise_at2-fall_at1)/period+0.5))*1e12'
.meas tran gap23_ps param='((rise_at3-fall_at2)-period*floor((rise_at3-fall_at2)/period+0.5))*1e12'
.meas tran gap30_ps param='((rise_at0-fall_at3)-period*floor((rise_at0-fall_at3)/period+0.5))*1e12'
.meas tran width0_ps param='((fall_at0-rise_at0)-period*floor((fall_at0-rise_at0)/period))*1e12'
.meas tran width1_ps param='((fall_at1-rise_at1)-period*floor((fall_at1-rise_at1)/period))*1e12'
.meas tran width2_ps param='((fall_at2-rise_at2)-period*floor((fall_at2-rise_at2)/period))*1e12'
.meas tran width3_ps param='((fall_at3-rise_at3)-period*floor((fall_at3-rise_at3)/period))*1e12'

* rise and fall times at the gates, 10 to 90 percent
.meas tran rise_span0 trig v(gate0) val={0.1*vdd} rise=1 td={start} targ v(gate0) val={0.9*vdd} rise=1 td={start}
.meas tran rise_span1 trig v(gate1) val={0.1*vdd} rise=1 td={start} targ v(gate1) val={0.9*vdd} rise=1 td={start}
.meas tran rise_span2 trig v(gate2) val={0.1*vdd} rise=1 td={start} targ v(gate2) val={0.9*vdd} rise=1 td={start}
.meas tran rise_span3 trig v(gate3) val={0.1*vdd} rise=1 td={start} targ v(gate3) val={0.9*vdd} rise=1 td={start}
.meas tran fall_span0 trig v(gate0) val={0.9*vdd} fall=1 td={start} targ v(gate0) val={0.1*vdd} fall=1 td={start}
.meas tran fall_span1 trig v(gate1) val={0.9*vdd} fall=1 td={start} targ v(gate1) val={0.1*vdd} fall=1 td={start}
.meas tran fall_span2 trig v(gate2) val={0.9*vdd} fall=1 td={start} targ v(gate2) val={0.1*vdd} fall=1 td={start}
.meas tran fall_span3 trig v(gate3) val={0.9*vdd} fall=1 td={start} targ v(gate3) val={0.1*vdd} fall=1 td={start}
.meas tran rise0_ps param='(rise_span0-period*floor(rise_span0/period))*1e12'
.meas tran rise1_ps param='(rise_span1-period*floor(rise_span1/period))*1e12'
.meas tran rise2_ps param='(rise_span2-period*floor(rise_span2/period))*1e12'
.meas tran rise3_ps param='(rise_span3-period*floor(rise_span3/period))*1e12'
.meas tran fall0_ps param='(fall_span0-period*floor(fall_span0/period))*1e12'
.meas tran fall1_ps param='(fall_span1-period*floor(fall_span1/period))*1e12'
.meas tran fall2_ps param='(fall_span2-period*floor(fall_span2/period))*1e12'
.meas tran fall3_ps param='(fall_span3-period*floor(fall_span3/period))*1e12'

* peak and trough at the gates
.meas tran high0 max v(gate0) from={start} to={start+period}
.meas tran low0 min v(gate0) from={start} to={start+period}
.meas tran high0_pct param='high0/vdd*100'
.meas tran low0_pct param='low0/vdd*100'

* gate capacitance per phase from the charge of one rising edge
.meas tran charge0 integ par('max(i(vsense0),0)') from={start} to={start+period}
.meas tran gate0_ff param='charge0/vdd*1e15'

* supply power over whole periods
.meas tran supply_a avg i(vdd) from={start} to={start+4*period}
.meas tran power_mw param='-supply_a*vdd*1e3'

.end

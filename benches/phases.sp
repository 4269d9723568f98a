Phase generator at the switch gates

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include ../spice/beam_phases.spice
.include ../spice/beam_mixer.spice
.include ../spice/beam_slice.spice

* timing
* The divider's edges are 56 ps from 20 to 80% at ss_hot. A linear ramp of
* 93 ps has the same 20 to 80% time, and it is used at every corner.
.param period={1/2.4g} ramp=93.3p lead=100p start={lead+4*period}

* switch threshold
* The lv NMOS of the mixer conducts from about 0.4 V with rf and bb near 0 V.
.param vth=0.4

* supplies, one for each stage of the block and one for the static lines
* The operating point fails at ss_cold with the full supply, and at
* sf_cold_hv even from 70%, so every supply ramps from zero in 0.5 ns, as
* in the element rig.
Vbuffer vbuffer 0 pwl(0 0 0.5n {vdd})
Vgate vgate 0 pwl(0 0 0.5n {vdd})
Vfinal vfinal 0 pwl(0 0 0.5n {vdd})
Vhigh high 0 {vdd}

* quadrature clock from 50 ohm, ib and qb starting high
Vi i_source 0 pulse(0 {vdd} {lead} {ramp} {ramp} {period/2-ramp} {period})
Vib ib_source 0 pulse({vdd} 0 {lead} {ramp} {ramp} {period/2-ramp} {period})
Vq q_source 0 pulse(0 {vdd} {lead+period/4} {ramp} {ramp} {period/2-ramp} {period})
Vqb qb_source 0 pulse({vdd} 0 {lead+period/4} {ramp} {ramp} {period/2-ramp} {period})
Ri i_source i 50
Rib ib_source ib 50
Rq q_source q 50
Rqb qb_source qb 50
xwirei i 0 cparasitic c=10f
xwireib ib 0 cparasitic c=10f
xwireq q 0 cparasitic c=10f
xwireqb qb 0 cparasitic c=10f

* block under test with the wire of each phase line
* beam_phases ties the three stage supplies of beam_phases_stages to vdd.
xphases i ib q qb ph0 ph1 ph2 ph3 vbuffer vgate vfinal 0 beam_phases_stages
xwire0 ph0 0 cparasitic c=60f
xwire1 ph1 0 cparasitic c=60f
xwire2 ph2 0 cparasitic c=60f
xwire3 ph3 0 cparasitic c=60f

* sense the gate current of each phase
Vsense0 ph0 gate0 0
Vsense1 ph1 gate1 0
Vsense2 ph2 gate2 0
Vsense3 ph3 gate3 0

* mixer with the RF pin at 0 V through 50 ohm
Vrf rf_source 0 0
Rrf rf_source rf 50
xpad rf 0 cparasitic c=150f
xmixer rf bb0 bb1 bb2 bb3 gate0 gate1 gate2 gate3 0 beam_mixer

* slices as in the element, bank code 16, trim code 4, quadrant 0
xslice0a bb0 gate1 gate2 gate3 gate0 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 0 0 high out0 out1 out2 out3 high 0 beam_slice
xslice0b bb0 gate3 gate0 gate1 gate2 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 0 0 high out0 out1 out2 out3 high 0 beam_slice
xslice1a bb1 gate2 gate3 gate0 gate1 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 0 high 0 out0 out1 out2 out3 high 0 beam_slice
xslice1b bb1 gate0 gate1 gate2 gate3 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 0 high 0 out0 out1 out2 out3 high 0 beam_slice
xslice2a bb2 gate3 gate0 gate1 gate2 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 high 0 0 out0 out1 out2 out3 high 0 beam_slice
xslice2b bb2 gate1 gate2 gate3 gate0 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 high 0 0 out0 out1 out2 out3 high 0 beam_slice
xslice3a bb3 gate0 gate1 gate2 gate3 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ high 0 0 0 out0 out1 out2 out3 high 0 beam_slice
xslice3b bb3 gate2 gate3 gate0 gate1 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ high 0 0 0 out0 out1 out2 out3 high 0 beam_slice

* next stage on each bus
xnext0 out0 0 cap_cmim w=14.1u l=14.1u
xnext1 out1 0 cap_cmim w=14.1u l=14.1u
xnext2 out2 0 cap_cmim w=14.1u l=14.1u
xnext3 out3 0 cap_cmim w=14.1u l=14.1u

* power of each stage, the overlap of neighbouring phases and the time above each level
Bpower_buffer power_buffer 0 v=-i(Vbuffer)*v(vbuffer)*1e3
Bpower_gate power_gate 0 v=-i(Vgate)*v(vgate)*1e3
Bpower_final power_final 0 v=-i(Vfinal)*v(vfinal)*1e3
Bover_th0 over_th0 0 v=min(max((v(gate0)-vth)/0.02+0.5,0),1)
Bover_th1 over_th1 0 v=min(max((v(gate1)-vth)/0.02+0.5,0),1)
Bover_th2 over_th2 0 v=min(max((v(gate2)-vth)/0.02+0.5,0),1)
Bover_th3 over_th3 0 v=min(max((v(gate3)-vth)/0.02+0.5,0),1)
Bover_top0 over_top0 0 v=min(max((v(gate0)-0.9*vdd)/0.02+0.5,0),1)
Bover_top1 over_top1 0 v=min(max((v(gate1)-0.9*vdd)/0.02+0.5,0),1)
Bover_top2 over_top2 0 v=min(max((v(gate2)-0.9*vdd)/0.02+0.5,0),1)
Bover_top3 over_top3 0 v=min(max((v(gate3)-0.9*vdd)/0.02+0.5,0),1)
Boverlap overlap 0 v=max(max(min(v(gate0),v(gate1)),min(v(gate1),v(gate2))),max(min(v(gate2),v(gate3)),min(v(gate3),v(gate0))))

.options klu
.tran 1p {start+2*period}

* find the edges at half supply in the last two periods
.meas tran rise0 when v(gate0)={vdd/2} rise=1 td={start}
.meas tran rise1 when v(gate1)={vdd/2} rise=1 td={start}
.meas tran rise2 when v(gate2)={vdd/2} rise=1 td={start}
.meas tran rise3 when v(gate3)={vdd/2} rise=1 td={start}
.meas tran fall0 when v(gate0)={vdd/2} fall=1 td={start}
.meas tran fall1 when v(gate1)={vdd/2} fall=1 td={start}
.meas tran fall2 when v(gate2)={vdd/2} fall=1 td={start}
.meas tran fall3 when v(gate3)={vdd/2} fall=1 td={start}

* fold widths and gaps into one period
* The first edges after the start can belong to different cycles.
.meas tran width0 param='(fall0-rise0)-period*floor((fall0-rise0)/period)'
.meas tran width1 param='(fall1-rise1)-period*floor((fall1-rise1)/period)'
.meas tran width2 param='(fall2-rise2)-period*floor((fall2-rise2)/period)'
.meas tran width3 param='(fall3-rise3)-period*floor((fall3-rise3)/period)'
.meas tran gap01 param='(rise1-fall0)-period*floor((rise1-fall0)/period+0.5)'
.meas tran gap12 param='(rise2-fall1)-period*floor((rise2-fall1)/period+0.5)'
.meas tran gap23 param='(rise3-fall2)-period*floor((rise3-fall2)/period+0.5)'
.meas tran gap30 param='(rise0-fall3)-period*floor((rise0-fall3)/period+0.5)'
.meas tran width_min_ps param='min(min(width0,width1),min(width2,width3))*1e12'
.meas tran gap_min_ps param='min(min(gap01,gap12),min(gap23,gap30))*1e12'
.meas tran gap_max_ps param='max(max(gap01,gap12),max(gap23,gap30))*1e12'

* peak of each phase
.meas tran peak0 max v(gate0) from={start} to={start+period}
.meas tran peak1 max v(gate1) from={start} to={start+period}
.meas tran peak2 max v(gate2) from={start} to={start+period}
.meas tran peak3 max v(gate3) from={start} to={start+period}
.meas tran peak_min_pct param='min(min(peak0,peak1),min(peak2,peak3))/vdd*100'
.meas tran overlap_max max v(overlap) from={start} to={start+period}
.meas tran overlap_max_pct param='overlap_max/vdd*100'

* gate capacitance of one phase from the charge of its rising edge
.meas tran charge0 integ par('max(i(Vsense0),0)') from={start} to={start+period}
.meas tran gate_ff param='charge0/vdd*1e15'

* time above the switch threshold and above 90% of vdd
* Each level is a ramp 20 mV wide, integrated over one period, so a line that
* never reaches a level reads 0 ps instead of failing a crossing measure.
.meas tran above_th0 integ v(over_th0) from={start} to={start+period}
.meas tran above_th1 integ v(over_th1) from={start} to={start+period}
.meas tran above_th2 integ v(over_th2) from={start} to={start+period}
.meas tran above_th3 integ v(over_th3) from={start} to={start+period}
.meas tran above_th_min_ps param='min(min(above_th0,above_th1),min(above_th2,above_th3))*1e12'
.meas tran above_top0 integ v(over_top0) from={start} to={start+period}
.meas tran above_top1 integ v(over_top1) from={start} to={start+period}
.meas tran above_top2 integ v(over_top2) from={start} to={start+period}
.meas tran above_top3 integ v(over_top3) from={start} to={start+period}
.meas tran above_90_min_ps param='min(min(above_top0,above_top1),min(above_top2,above_top3))*1e12'

* power over whole periods
.meas tran power_buffer_mw avg v(power_buffer) from={start} to={start+2*period}
.meas tran power_gate_mw avg v(power_gate) from={start} to={start+2*period}
.meas tran power_final_mw avg v(power_final) from={start} to={start+2*period}
.meas tran power_mw param='power_buffer_mw+power_gate_mw+power_final_mw'

.end

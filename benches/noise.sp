* Noise estimate, switches held in one phase

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include ../spice/beam_mixer.spice
.include ../spice/beam_slice.spice

* path 0 on, slice a of path 0 sampling
* The network is held still, so this reads the thermal noise of the switches
* and source alone. It leaves out harmonic folding, sampled kT/C noise and the
* charge sharing onto the buses, and so reads well below the clocked element.
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
xmixer rf bb0 bb1 bb2 bb3 high 0 0 0 0 beam_mixer
xslicea bb0 high 0 0 0 high 0 0 0 0 0 high high high high high 0 0 0 high high
+ 0 0 0 high out0 out1 out2 out3 vdd 0 beam_slice
xnext0 out0 0 cap_cmim w=14.1u l=14.1u  $ 300 fF of the next stage
xnext1 out1 0 cap_cmim w=14.1u l=14.1u  $ as out0
xnext2 out2 0 cap_cmim w=14.1u l=14.1u  $ as out0
xnext3 out3 0 cap_cmim w=14.1u l=14.1u  $ as out0

* RF from 50 ohm with the pad estimate
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
xpad rf 0 cparasitic c=150f

.control
noise v(bb0) vrf lin 1 37.5meg 37.5meg
setplot noise1
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(inoise_spectrum * inoise_spectrum / source_density)
print nf_db
.endc
.end

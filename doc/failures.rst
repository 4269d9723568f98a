Design failures
===============

Each failure met while the element was designed, with its cause and the fix. Figures come from schematic simulation unless a line says otherwise.

Slice
-----

Kit devices instantiated as MOS elements
   ngspice reported that no valid model name was found. The kit's sg13_lv_nmos is a subcircuit, so every device line now starts with ``x``.

Charge injection read as signal
   A slice characterised with one DC level on bb gave phases from -39 to 131 degrees and passed the end-phase limits for the wrong reason, because the clock feedthrough onto the 3/4 capacitors (about -23 mV) was larger than the signal (about 5 mV). The characterisation now runs a second slice held at 0 V in the same transient and takes every figure from the difference.

Code 0 not settled from the operating point
   The first code of the characterisation read 2% low in amplitude and 3% low in C_s. Three lead-in periods before the first code fixed it.

Junction estimate from drain area alone
   Gate overlap is about two thirds of the 0.7 fF/um that an off switch adds to the alpha node at ss_hot, so even finger counts saved little. The alpha-side switches were made small instead.

Switches sized for 5 tau at ss_hot
   s 64 um, r 24 um and z 12 um put 4.5 units of fixed part on each side, code 0 read 12.4 degrees and the code map error rose to 3.5 to 4.7 degrees RMS. The alpha-side switches went back to s 20 um, r 10 um and z 2 um, and settling on na and nb was traded for the fixed part.

Fast corner worse than typical at the quadrant ends
   cap_bcs shrinks the units but not the junctions, so the fixed part is relatively larger at ff_hot (7.73 degrees at code 0 against 6.84 at tt). No fix yet; the end phases stay on the pending list.

Divider
-------

Latches with no differential signal at tt
   4 um pairs with 380 ohm loads had a loop gain below one. Wider pairs and larger loads fixed it.

Converter duty of 64% at tt
   The gating stage of the first converter was too weak for its fanout. The stages are now tapered.

CMOS retiming flip-flop that never released at ss_hot
   Its self-biased clock inverters have no gain at 4.8 to 6 GHz when vdd is below Vtn + Vtp. The ring's own latches now retime lorst, which acts on the q latch alone. A large-swing CML retiming latch was also tried and was about 1 ns slow at ss_cold.

Converters with no gain at ss_cold
   Self-biased inverters alone have no gain there at 3 GHz for the same threshold reason. A current-biased push-pull stage now comes first. A current-mirror converter (75% duty at tt, stuck at ss_cold) and a cross-coupled level shifter (its NMOS still conducts at the CML low level) were dropped.

Reference resistor drawn twice as long
   l=30u gave 16 kohm instead of 8 kohm, halved every current and failed the slow corners. It is now l=15u.

Narrow-width effect in the mirror
   Single-finger sizing overstated the currents by about 30% against the 2 um reference. Every mirrored device is now drawn in 2 um fingers.

Output buffers with a gain of one at 3 GHz
   Under load, and with only 0.2 V of latch swing at 6 GHz in the slow corners, the buffers did nothing. They were removed, the loads raised to 1.2 kohm and the tails made 20 units.

Cross pairs that stuck the outputs
   Pairs as strong as their driving stage missed pulses after release and locked at 31% duty at ss_cold with 6 GHz. They are now a sixth of the stage.

Reset leaking at ff_hot
   qn bottomed out, the clock pair kept switching and qb glitched during reset. A second device now feeds the tail from vdd and turns the clock pair off.

Release on the decision point
   A bench released lorst at the ff_hot decision point and the ring started half a period early. lorst must not fall between 205 and 105 ps before a rising edge of lop at any corner, so the benches release it 50 ps before one.

Settling after release, not fixed
   When the held latch outputs start to toggle, the AC-coupled converter inputs move by half a swing and need 2.5 to 5 ns to settle. A reset short across the buffer outputs barely helped, and smaller self-bias resistors killed the gain at ss_cold with 6 GHz.

Phases
------

Phase drivers at the 28 mW budget
   NAND plus three inverters at 24.6 mW reached only 0.57 V at tt. A fanout-of-3 stage has about 44 ps of delay and 65 to 70 ps edges in this kit, too slow for a 104 ps pulse into 0.96 pF of gates per phase.

Narrow pulses eroded in long chains
   A six-stage chain after the AND lost about 10 ps of pulse per stage at the slow corners, and the gap between phases moved by 20 to 33 ps across corners. The 50% clocks are now buffered ahead of the NAND, so only four nodes carry the 25% pulse.

Bench drivers that moved the duty cycle
   Inverter pairs from the kit shifted the input duty by up to 13 ps with load and turned the gap into an overlap. The block now buffers its own inputs for equal duty, and its bench drives them from 50 ohm pulse sources.

NAND driving pre_k directly
   pre_k stayed at 10% of vdd at ss_hot even with 300 um stacks, and each clock line carried 1.4 pF. An inverter now drives pre_k.

Gap set by the NAND stack
   Setting the gap with the stack or the buffer duty moved it two to three times as much at ss_hot as at tt. The weak pull-down of the pre_k driver and the final-stage ratio now set it, which gives 5.3 to 18.7 ps.

Measures built from other measures
   .meas windows computed from earlier measure results were undefined, because ngspice evaluates them before the run. The windows now start at a fixed time, and edges are folded into one period.

Overlapping phases
   A first phase driver without gap control, tried on the whole element, overlapped adjacent phases. The baseband nodes of neighbouring paths were then shorted through two mixer switches, which pulled them out of quadrature and compressed the eight phase steps of a quadrant into 46 degrees. The phase driver with its 5 to 19 ps gap gave a quadrant step of 89.9 degrees.

Drivers sized to the 30 mW budget
   A NAND with 60 um stacks into a 150/170 um final stage, behind two-stage clock buffers, took 30 mW at tt in the new block bench and reached only 63% of vdd at ss_hot. The pulse at pre was 90 ps wide with 72 ps edges and never bottomed out. Every sizing found that reaches 95% at ss_hot with a gap of 3 ps at tt and ff_hot takes 42 to 45 mW at tt with the present switch load.

Clock buffers too small for the NAND inputs
   A two-stage clock buffer ending in 24/54 um drove two NAND inputs with 120 um stacks. Its edges took about 200 ps at ss_hot and pre never fell. The buffers now have three stages ending in 60/135 um, and the rise input of each NAND drives only a 4 um keeper PMOS, because that PMOS never ends a phase.

Pulse width that moved with the corner
   In the block bench with the element's switches and 56 ps input edges, NAND-plus-inverter sizes that gave a 7 ps gap at tt gave widths of 117 ps at tt and 99 ps at ss_hot. The NAND stack and the final PMOS slow down more at 1.08 V than the NAND PMOS and the final NMOS, so every phase starts late at the slow corners, and a runt pulse at ss_hot narrows further. The duty of the clock buffers now offsets part of this (a weak second-stage PMOS), and the widths stay between 90 and 100 ps over the four corners.

Buffer duty set by the input threshold
   With 56 ps input edges, 2 um less PMOS in the first buffer stage moved the pulse width by 33 ps at ss_cold and 10 ps at tt. Cross-coupled inverters between complementary buffer nodes cut the duty error to about 4 ps across corners, but they slowed the edges into the NAND and cost 2 mW, and the pulse then collapsed at ss_hot. They were removed.

Element benches
---------------

Transient step of 1 ps
   A 1 ps print step also capped the internal step at 1 ps, so 5 ns of element took 44 s. At 5 ps the same run took 15 s with power within 0.4%.

Power from a measured parameter
   ``.meas ... param='-vdd_current*vdd*1e3'`` failed on its second evaluation, and sign-off drops a figure whose measure failed even once. The power now comes from a behavioural source in the bench that multiplies supply voltage and current, averaged by one measure.

Simulation output written to the project root
   The command benches started ngspice from the project root, so its tables landed there and the run folder had none. The runs now start in their own folder.

Sparse solver on the whole element
   With the phase drivers in place, 2 ns of element took 30 s, of which 17 s went to factoring the matrix. The element rig now selects KLU, which cut the transient part to 10 s with the same power to the last digit. The noise deck keeps the default solver, because KLU breaks .noise.

Relative tolerance of 1e-4
   The kit's models were first run at reltol=1e-4. On the whole element it doubled the time points for a power figure that moved by 0.1%, so the benches run at the default 1e-3 with the gear method.

Operating point at ss_cold
   With the supply up from the start, the operating point of the element failed at ss_cold ("timestep too small" at the LO input), with reltol of 1e-3 or 1e-4, more gmin and source steps, or a shunt resistance. Ramping every run from zero made it converge, but then the AC-coupled clock path was still settling when the measurement windows opened: S11 at tt read 38.6 - j22.4 ohm instead of about 51 - j30 ohm, every trim search ended at code 0, and the quadrant step at ss_hot read 45.7 degrees (signoff run of the ramp from zero). The operating point converges at ss_cold up to about 80% of the supply, so every element run now starts at 70% and ramps to the full supply in 0.3 ns.

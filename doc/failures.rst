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

Quadrant ends of the drawn slice at ss_hot
   The slice bench reads 4.02 degrees RMS at ss_hot, with code 0 at 13.1 and code 7 at 76.7 degrees against 5.6 and 84.4. The side that carries the bank settles to about 55% through s, while the side with the fixed part alone settles fully, so the small side weighs too much at both ends. Second attempt, switch sizes on na and nb scaled in the extracted netlist, with the phase lines driven as before (slice bench, ss_hot): bank switches at twice their width 5.64 degrees, at half 4.58, xmsa and xmsb doubled 3.91, xmra and xmrb doubled 3.91, both doubled 3.77. Every micron that speeds the large side adds to the fixed part, and the ends do not move. Third attempt, the charge that the bank carries between periods: xmza and xmzb at four and eight times their width gave 5.52 and 7.05 degrees, at a quarter 3.57, and removed 3.42 degrees, with the ends at 12.1 and 77.7 degrees. Scaling the bank and 3/4 capacitors to 80% or 120% with xmza and xmzb removed gave 3.45 and 3.50 degrees, because settling and the fixed part trade against each other. With the best of these ends, 12.1 and 77.7 degrees, the two end codes alone leave 3.3 degrees RMS whatever the map, so no sizing on na and nb meets 3.0 degrees at ss_hot. These runs are benches/slice.tcl on copies of the extracted netlist with widths, junction areas and capacitor sizes scaled, not redrawn layouts.

   The crossed-corner runs then found the larger cause on the 3/4 capacitors: at 105 C xmzca and xmzcb leave 23 to 27% of the dumped voltage on ca and cb (15 to 20% at -40 C), and that residue is shared again at the next r, where it weighs most on the small side of a code. On the same scaled netlists, with the slice bench's line load scaled to match, xmzca and xmzcb at 24 um read 3.01 degrees at ss_hot and 3.20 at ss_hot_bcs, with xmra and xmrb at 14 um as well 2.83 and 3.00, and at 36 um with 14 um 2.72 and 2.90 (tt 1.68, ss_cold 2.30, ff_hot 1.64 for the 24/14 um step).

   The fourth attempt drew that step: xmzca and xmzcb at 36 um and xmra and xmrb at 14 um, each phase line at 580 um of gate instead of 468 um, the phase generator scaled by about 1.24 for it, and the code map chosen again. The slice bench then read 1.56, 2.31, 2.96 and 1.58 degrees at tt, ss_cold, ss_hot and ff_hot and 2.96 at ss_hot_bcs, so the slice row was met. The element went the other way (phase bench at the four corners, transistors with the extracted slices): 3.06 degrees RMS at ss_hot against 2.96 before, conversion gain -9.42 dB at ss_hot against -8.18, model agreement 2.20 degrees at ss_cold, and 60.3 mW at tt against 51.3. The element's quadrant at ss_hot spanned 67.7 degrees against 68.0 before, so the residue on ca and cb was not what compressed the element's ends. Emptying ca and cb fully also removed the bus charge that the residue carried into the next period, which is where the gain went. The slice, the phase generator and the code map went back to the 468 um lines, and the slice row stays on the pending list. The slice bench alone, with its DC input and a fixed load on its buses, does not show the element's compression at ss_hot, so a mend of the slice row must be judged in the element too.

Ratio-exact slice
   Both quadrant ends moved inward at ss_hot because each side charged through one shared s switch in series with the bank switches, so the side that carried the bank settled to about 55% while the side with the fixed part alone settled fully. Every bank bit and each shared node now has its own sampling and emptying switch scaled to its units (0.8 and 0.4 um per unit), and xmra and xmrb are 15.6 um, 26 times a 0.6 um steering switch, so the bank, its node and the 3/4 capacitor share one time constant at r. In the characterisation of the extracted slice at trim code 4 (``make codemap-char``), bank code 0 reads 5.64 degrees at tt and 6.18 at ss_hot, and code 31 reads 83.97 and 83.52, against 8.04 and 10.03, and 81.83 and 79.96 before. The code map's error at the worst corner and IF fell from 2.89 to 1.47 degrees. The extracted fixed part of each side is 29.6 fF, 1.48 units at tt, with no drawn offset capacitor. Junctions do not follow the MIM corner, so in units of the corner's own capacitor it reads 1.35 at ss_cold and 1.64 at ff_hot.

Fast corner worse than typical at the quadrant ends
   cap_bcs shrinks the units but not the junctions, so the fixed part is relatively larger at ff_hot (7.73 degrees at code 0 against 6.84 at tt). With the ratio-exact slice the difference is 0.42 degrees (6.06 against 5.64), and the code map is chosen from all four corners.

Capacitor nets of the drawn slice at minimum pitch
   The first drawing ran every capacitor net on 0.3 um tracks at 0.6 um pitch, in the array channels and in the bus, and took na and nb up to a bus track. The extracted fixed part of each side came to 58 fF (3.0 units) against 36 fF in the schematic, neighbouring bank bits coupled by up to 23 fF, code 0 read 13.8 degrees and the slice bench gave 5.2 degrees RMS at tt. The capacitor nets now run on 0.2 um tracks at 1.5 um pitch, bank and trim nets alternate in the bus, and na and nb stay on one metal1 bar under their own switches. That gave 47.5 fF and 2.0 degrees.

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
   A bench released lorst at the ff_hot decision point and the ring started half a period early. The benches now release it 50 ps before a rising edge of lop, outside the forbidden span of every corner (see the README).

Settling after release
   When the held latch outputs start to toggle, the AC-coupled converter inputs move by half a swing and need 2.5 to 10 ns to settle (10 ns at ss_cold). A reset short across the buffer outputs barely helped, and smaller self-bias resistors killed the gain at ss_cold with 6 GHz. The converters are now DC coupled, so their levels follow the held state in reset and nothing is left to settle after the release.

Converter with a tail and a three-mirror output
   An NMOS pair with a tail, PMOS diode loads and a mirrored push-pull output read 48.5% duty at tt, 43% at ss_hot and 50.1% at ff_hot, and did not toggle at ss_cold. With the latch outputs at the supply, the PMOS diode leaves the pair's drain at 0.33 V at ss_cold, the tail falls into triode and the output node slews as a 200 ps triangle that the next inverters cannot follow. The comparator now has no tail: each input device has its source at vss, and one current is mirrored against the other.

Equalised buffer ahead of the AC-coupled converters
   A CML buffer whose tail was steered to two equal devices in reset held the converter inputs at their running mean while lorst was high. Its reset level still sat 24 mV below the running mean at ss_cold, and each self-biased stage rests at a level other than its running mean, so the duty went from 40% to 49% over 2 ns at ss_cold. Settled, the old converters also held 48.8% duty at tt. The buffer was dropped with the AC coupling.

Cascode voltage switch from the latch outputs
   NMOS inputs with cross-coupled PMOS loads read 60% duty at tt. Each node rose only once its own input device had turned off, 78 ps after the other node fell, so the edges were too far apart to average.

Merge from the inverse of a slow edge
   The tailless comparator with the merge alone read 51.5% duty at ff_hot, 52.6% at tt and 55.4% at ss_cold. The mirrored rise of each comparator output is slower than its direct fall, and the inverter that forms the inverse moves the slow edge with its trip point. A weak latch across the two comparator outputs, a cross pair on the merge nodes and an output PMOS of 1.5 times the NMOS brought every corner within 49.7 to 50.6%. A larger output PMOS (1.75 times) put ss_cold at 51.5%.

Clock-input bias on the tail reference
   Started from a supply ramp, the divider did not toggle for more than 5 ns after the release at ss_cold and ss_hot. The two 300 fF coupling capacitors of the LO input were biased from the tail reference, whose 8 kohm feed charged them with a time constant of about 6 ns. A copy of the reference at five times the current now biases the clock inputs through 1 kohm, and the phases run in order 1.3 ns after the release at every corner, for 0.4 mW more at tt.

Comparator offset with mismatch, not fixed
   Three mismatch seeds at tt read 86.5 to 90.7 degrees between i and q and 49.2 to 50.9% duty. The tailless comparator has no common source, so the threshold mismatch of its 2 um input devices moves its crossing directly. Doubling the comparator and latch devices brought the quadrature to 89.2 to 90.2 degrees but raised the divider to 7.2 mW at tt.

LO range given without the duty at 6.0 GHz
   The pin table gave the LO as 3.0 to 6.0 GHz, the divider's range in the plan, while the element is sized and specified for a 4.8 GHz LO and the divider bench runs at 4.8 GHz alone. Transistor runs outside the project's benches, made for a review of the documents, found the divider dividing by two over the whole range at every corner, but with the phase generator's load its duty at 6.0 GHz missed 50 +- 1% at the slow corners. The pin table now gives the LO as 4.8 GHz and says where the divider's duty fails. The divider is unchanged.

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

Gap closed at slow NMOS and fast PMOS
   The crossed-corner runs put the gap at 1.08 ps at sf_cold_hv (sf, 1.32 V, -40 C). The end of a phase passes the clock buffer through its NMOS in stages 1 and 3 and the start of the next through its PMOS, so with slow NMOS and fast PMOS the end arrives 13.7 ps late, and the NAND and final stage win back only 14.9 ps at the high supply. Every single device that opened the gap there moved the ss_hot gap and peak two to three times as much. The third buffer stage's NMOS went from 60 to 81 um and the second stage's PMOS from 40 to 36 um, which gives 3.76 ps at sf_cold_hv with 95.16% of vdd at ss_hot. The phases bench now ramps its supply from zero, because its operating point from 70% failed at sf_cold_hv with these sizes.

Heavier phase lines after the slice change
   With 580 um of gate on each line, the generator reached 91.4% of vdd at ss_hot. Scaling the final stage, the NAND and the clock buffers by about 1.24 gave 97.3% at ss_hot and 54.9 mW at tt, and a final 275/240 um stage with 104 um stacks 96.0% and 53.8 mW. The slice change was taken back (see the quadrant ends of the drawn slice), and the generator with it.

Phase generator within the 40 mW row, not fixed
   Budgeted from the load backwards at tt, each phase line carries 1027 fF of switch gate (the phases bench's charge of one edge) and 60 fF of wire, so its C V^2 f is 3.76 mW and the four lines take 15.0 mW. Driven by ideal gate pulses 84 ps wide with 20 ps edges in the phases bench, a final stage of 170 um PMOS and 120 um NMOS reached 92.3% of vdd at ss_hot and one of 250 um PMOS 104.4%, so 95% needs about 190 um and 210 um leaves a margin. That stage drew 17.9 mW at tt with its line, and its 330 um of gate adds about 7.8 mW, so 25.7 mW are spent before any predriver. Predrivers at a taper of 3 and the clock buffers need about 6 mW more, estimated from their gate and drain capacitance, so the generator cannot go much below 32 mW, or 38 mW for the element with the divider's 6.2 mW. The 36 mW aim is below that floor and the 40 mW row only 2 mW above it.

   The attempts below were sized in the phases bench and then run in the function deck of the element cut to 7.3 ns (scratch copies, schematic generator with the extracted slices), with the lines read over two LO periods from 6 ns. Element supply power at tt is given where the element was run, and the block's own power otherwise. Crossing is the level in % of vdd at which neighbouring phases cross:

   ========================================================================== ========= ========= ============ ============= ===========
   Structure                                                                  Power, tt Cross, tt Peak, ss_hot Width, ss_hot Gap, ss_hot
   ========================================================================== ========= ========= ============ ============= ===========
   NAND pair per line, one for each final gate, two-stage buffers (block)     32.5 mW   40%       70%          62 ps         43 ps
   NAND on the final PMOS, final NMOS from a 50% clock chain (element)        41.1 mW   32%       67%          53 ps         51 ps
   as above, 80 um stacks (element)                                           45.5 mW   43%       78%          71 ps         33 ps
   PMOS gate pulled low through an NMOS held on by the ending clock (element) 40.0 mW   39%       62%          55 ps         49 ps
   as above, four-stage clock chains (element)                                45.2 mW   45%       81%          86 ps         18 ps
   as above, sized for ss_hot (element)                                       52.9 mW   46%       94%          98 ps         6 ps
   present generator (element, function bench)                                54.4 mW   41%       95%          96 ps         8 ps
   ========================================================================== ========= ========= ============ ============= ===========

   The first structure ran 129 ps wide with neighbours crossing at 70% of vdd until its NAND PMOS were widened, because the buffered lines had 60 ps edges and the PMOS that ends a phase turned on later in its input edge than the stack that starts the next. A small NAND followed by two inverters to the final gates (18.9 mW in the phases bench) lost the pulse in its four nodes of 50 to 60 ps edges, reaching 72% of vdd at tt and no pulse at ss_hot. In every other structure the pulse is formed through two NMOS in series, a NAND stack or a pass device with the driver of its source line, and the phase is ended by one PMOS and one NMOS. In the element with four-stage chains, from the clock line to half supply of the next node, the pass device took 28 ps at tt and 44 ps at ss_hot, the final PMOS 41 and 62 ps, the PMOS that drives the final NMOS 30 and 44 ps, and the final NMOS 34 and 44 ps. The final NMOS slows least, so the phase that it ends stays on time while the next one starts late, and the element's gap grew from 16 ps at tt to 51 ps at ss_hot with the 50% clock chain and from 5 to 18 ps with four-stage chains, against 6 and 8 ps for the present generator, and the pulse at ss_hot became a runt. The only sizing that held 94% at ss_hot took 52.9 mW at tt, about what the present generator takes. A crowbar-free final stage saves little here: the present 200/230 um final stage draws 18.4 mW at tt, and the ideally driven 210/120 um stage 17.9 mW.

   The generator is unchanged. Its stages now sit in beam_phases_stages with their own supply ports, which beam_phases ties to vdd, so the phases bench prints the power of each stage (buffers 15.7, NAND 13.8 and final stages 18.4 mW at tt). The crossing depth, the time above 0.4 V and the time above 90% of vdd are printed by the phases bench and, for the element's own lines, by the function bench.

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

   The DC-coupled converters left nothing else to settle, but the ss_cold operating point at 70% of the supply then fell back to a transient start, and the bus output of the function run carried a 5 mV offset that decayed over 10 ns (quadrant step 143 degrees). Every element run now ramps from zero in 0.5 ns, where the operating point is trivial, and releases lorst at 2.02 ns (see the divider entry on the clock-input bias).

Control lines high before the supply
   The element rig ramps vdd from 0 V, but the bank, trim and quadrant lines of the function deck and of the command benches were driven at their full level from time zero. Those gates leak into the capacitor nodes of the slices, which no conducting device ties to a rail while the supply is at 0 V. At tt the operating point still converged, with the buses at 0.20 V and nb at 0.13 V. At ss_cold the leakage to the rails is so small that dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient start that left the buses at 97 mV (function run at ss_cold, ``signoff sim signoff/beam.toml function --corner tt,ss_cold --schematic``). Ramping lorst with the supply did not help, while lines at 0 V at time zero made the operating point converge. Each line of the rig is now its source scaled by v(vdd)/vdd, as the output of logic on vdd would be, and the operating point converges at tt, ss_cold, ss_hot, ff_hot and the nine crossed corners, with every node but lorst and the line sources within 1 uV of 0 V. The start-up deck ramps its own lines with the supply and converged before and after. The function run at ss_cold now starts from its operating point and reads a quadrant step of 90.35 degrees and 37.63 mW, against 90.33 degrees and 37.62 mW from the transient start.

Quadrant step at a higher IF
   The function run at f_LO/16 read 83.8 degrees at tt against 90.3 degrees at f_LO/32. Moving to the next quadrant hands each bus to the path one quarter of an LO period later, which adds 5.6 degrees at 150 MHz. The function and phase runs stay at f_LO/32; only the compression sweep, which reads gain alone, runs at f_LO/16.

Extracted slice with one device a finger
   Magic writes every gate stripe of the drawn slice as its own transistor, 136 of them against 36 in the schematic, and an element run with the eight extracted slices took more than twice as long as with the schematic. The simulated netlist is Magic's extraction with the fingers of each switch merged back into one device of the summed width and junction areas (``tcl/merge_fingers.tcl``, run by ``make layout``); every coupling capacitance stays as extracted.

Idle load with its own clock path
   The second divider and phase generator of the idle load doubled the CPU of an element run, from about 5 to 10.5 s per ns at tt with the first phase generator, and the first full sign-off with the extracted slices took 276 CPU minutes. The runs were cut: S11 pairs over four LO periods from 4.5 ns, 1 ns of settling per code in the sweep, reltol 2e-3 in the element rig, and the compression sweep moved to the recorded runs until the model needs it.

   The idle switches are now gated from the element's own phase lines through ideal voltage-controlled sources, which load neither the lines nor vdd, and the second clock path left every element bench. Run side by side on the same machine, the function deck at tt took 110.9 s of analysis time against 139.3 s, and the first S11 deck of the trim search at tt 17.9 s against 22.9 s (schematic decks, ngspice's own analysis time). The second clock path was about a fifth of an element run, not half. The check that two dividers released by one lorst start on the same LO edge moved to the start-up bench (``array_skew_ps``).

Idle load against extracted slices
   ``make idle-check`` read four live elements 11.46 dB above one element with the idle load at tt and 11.30 dB at ss_hot with the ratio-exact slices extracted, outside 12.0 +- 0.2 dB. A window from 5 ns read 11.65 and 11.36 dB, and windows from 9 and 11 ns agree within 0.01 dB, so the check reads the settled windows. With schematic slices the same check read 11.97 dB at tt. Each idle device had the size of the one it copies (output switch 30 um, quadrant switch 24 um, empty switch 12 um, a capacitor of three times 26 units), but the idle capacitor carried nothing of what the drawn node adds: the extracted ca and cb carry 79.7 and 77.5 fF of wiring to other nets beside their 520 fF of units, and the 15.6 um steering switch adds its junction.

   The causes were separated by running the single-element deck of the check with a copy of the idle load against the four-element deck of the same run (transistors with the extracted slices):

   ====================================================================== ======== ========
   Idle load                                                              tt       ss_hot
   ====================================================================== ======== ========
   as before                                                              11.46 dB 11.30 dB
   with the bus-to-bus and bus-to-quadrant-line coupling of 24 slices     11.45 dB
   as before, with that coupling removed from the live slices             11.48 dB
   with the node wiring and steering junction on each capacitor           12.03 dB
   node copied from the extracted slice (units, wiring, junctions)        12.06 dB 11.55 dB
   as above, with the summing wires of three elements                     11.93 dB 11.45 dB
   node copy and the bank side met at r                                   12.30 dB 12.24 dB
   node copy, bank side and summing wires, as generated                   12.14 dB 12.08 dB
   ====================================================================== ======== ========

   The coupling between buses, about 1 pF on each bus for three elements, moves the check by less than 0.02 dB either way, because each bus is averaged by 16 packets per LO period and its own capacitance only sets its bandwidth. The missing node capacitance was the cause at tt: a packet weighs with its capacitance, and the idle capacitors weighed about 9% less than the live ones. At ss_hot a second cause appears. z empties each 3/4 capacitor in about two time constants at ss_hot, so part of the bus voltage stays on it, and in an element, live or idle, that residue meets the emptied bank side at r and is diluted before the next o. The idle capacitor kept its whole residue, so it pulled the bus less than an idle element would, by about 0.7 dB at ss_hot and 0.2 dB at tt. Each element's packets also pass its own summing wire of 4 ohm, which the idle load skipped, so its packets settled further than the live ones (about 0.1 dB).

   ``tcl/gen_idle.tcl`` now writes the branches of the idle load from the extracted netlist (``make idle-load``, which ``make layout`` runs after the finger merge). It stands for three elements held at bank code 0 with no signal. Each bus and phase gets one and a half elements' alpha side and one and a half elements' 1-alpha side, each with its 26 units as one strip of their area and perimeter, its node wiring as one capacitor to vss, and its extracted steering, output, quadrant and empty switches. Behind the steering switch sits the bank side of code 0 (na alone, or nb with every bit) with its units, wiring and junctions, emptied at z and sampled to 0 V at s. Three copies of the summing wires join the branches to the buses. The gates still follow the element's phase lines through ideal sources, and nothing is drawn from vdd. The check now reads 12.14 dB at tt and 12.08 dB at ss_hot. Three idle elements would give 20 log 4 = 12.04 dB, so the idle load still weighs slightly more than they would, by 0.10 dB at tt and 0.04 dB at ss_hot, and that remainder was not traced. The quadrant step of the function bench at tt moved from 89.173 to 89.183 degrees, and its deck took 135.0 s of analysis time against 137.7 s. The idle load copies the extracted node, so with schematic slices (``--schematic``) it is heavier than the slices it stands for, and the check was not rerun that way.

   The single element now moves less charge onto its buses: 0.921 mV against 0.997 mV at tt and 0.894 mV against 0.978 mV at ss_hot in the check's own window. The conversion-gain row adds 12.0 dB to that single element, so it will read about 0.7 dB lower at tt and 0.8 dB lower at ss_hot than in run A (README, Results), which would put both slow corners below the row's -9 dB. That is the coherent gain that four elements reach, which the old idle load hid. The phase bench with the generated idle load (``signoff sim signoff/beam.toml phase --corner tt,ss_cold,ss_hot,ff_hot --samples 0``, extracted slices) reads -6.90, -9.14, -9.26 and -6.60 dB at tt, ss_cold, ss_hot and ff_hot, so the row now misses at both slow corners.

Coherent gain below the row at the slow corners
   With the generated idle load, run C (a clean-clone sign-off of this landing before the mixer was widened) read -9.134 and -9.244 dB at ss_cold and ss_hot, below the row's -9 dB. At both corners the search keeps trim code 7 and the phase lines stay above 90% of vdd for only 30 to 37 ps of the quarter. Run C's gain deck at ss_hot was rerun on scratch copies with one change each (transistors, extracted slices, idle load changed alike where it copies the switch):

   ================================================ ==========
   Change                                           Gain
   ================================================ ==========
   none                                             -9.244 dB
   trim code 4 in place of 7                        -8.881 dB
   quadrant switches at twice their width           -9.217 dB
   output switches at 1.5 times their width         -9.399 dB
   final PMOS of the phase generator at 1.3 times   -8.833 dB
   mixer switches at 150 um in place of 100 um      -8.248 dB
   ================================================ ==========

   The dump onto the buses is not what limits the gain, and a heavier output switch loses more on the lines than it gains. The mixer's R_on is the largest term: at 150 um it sets about 5.7 ohm at ss_hot, and the gain deck reads -8.248 dB at ss_hot and -8.277 dB at ss_cold at trim code 7. The wider switches add 50 um of gate to each phase line and raised the element's power at tt from 54.40 to 55.23 mW in run C's function deck, against 0.41 dB for a 1.3 times final stage at a larger cost in driver power. The mixer switches are now 150 um. In run D, the clean-clone sign-off with them, the gain reads -6.12, -8.28, -8.35 and -6.14 dB at tt, ss_cold, ss_hot and ff_hot, S11 -10.7, -10.3, -10.6 and -10.4 dB, and the element 55.2 mW at tt. The search keeps codes 0, 7, 7 and 0, because the wider switches raise both the pin's conductance and its susceptance.


Looser time step for the CPU budget
   The transient print step of 5 ps also caps the internal step, and an element run takes about 2,150 time points in 10 ns, almost all at that cap. Lifting the cap to 20 ps with trtol=10 cut the function run at tt from 171 to 114 s of CPU with the quadrant step within 0.02 degrees, but the phase bench at ss_hot then read 3.19 degrees RMS against 2.96, and trtol=20 moved the phase of code 8 by 3.5 degrees. A cap of 10 or 20 ps with the default trtol saved only 9 to 13%. The time step stayed at 5 ps. The last clean-clone sign-off spent 7.6 s of CPU per nanosecond of element with every core busy, against 5.0 s for the function run at tt on a lightly loaded machine, so ``make check`` now runs at most four benches at a time.

   With the ratio-exact slice, run A (the clean-clone sign-off) took 167.2 CPU minutes, and the step was tried again run by run. A coarse run caps the step at 10 ps with trtol=10. A cut was kept only where it moved no row by more than a tenth of the row's margin at the corner where that margin is thinnest. A deck of run A run again unchanged printed exactly its old figures, so run A's figures stand for the 5 ps step where only the coarse deck was run. CPU is the user and system time of the same bench before and after the change, run side by side with ``signoff sim signoff/beam.toml BENCH --corner C -j 1`` on the extracted slice while other sessions loaded the machine, with the run folders under ``/tmp/h_cpu2/runs``.

   In an S11 deck at tt the 10 ps cap alone took 17% of the time points away but only 4 to 12% of the CPU, because the truncation error then holds most steps near 6 ps. With trtol=10 as well it took 32% of the points and 24% of the CPU. Three runs keep the 5 ps step:

   - The trim search. Run again coarse, the 25 S11 pairs of run A (four corners and three tt mismatch samples) moved G by -0.03 to +0.39 mS against its threshold. In the first sample, step 3 at code 3 read 23.33 mS against a threshold of 23.27 mS where run A read 23.04 mS, so the search would have kept code 2 and not 3.
   - The eight-code sweep of a mismatch sample. The coarse deck of the second tt sample read 1.733 degrees RMS against 1.495 degrees in run A, more than the 0.15 degrees that a tenth of its margin allows.
   - The nominal eight-code sweep. At ss_hot the coarse deck read 1.788 degrees RMS against 1.758 degrees, inside its 0.124 degrees, and the weakest code stayed code 1, but model agreement moved from 1.702 to 1.751 degrees, and that row is not met.

   The cuts in the table were kept. The compress bench also reads each level 3 ns after its step instead of 4 ns, which shortens its sweep from 47.0 to 42.0 ns, and the noise bench moved from f_LO/64 to f_LO/32, the top of the IF band, which shortens its gain run from 31.7 to 18.3 ns. The startup deck runs at a 20 ps cap with trtol=20 and stops its early and late releases at 7 ns, because the bench reads only their first ph0 edge after 5.8 ns at the latest.

   ============================================= ========= ========= ========= =================
   Cut and run                                   Figure    Before    After     CPU before, after
   ============================================= ========= ========= ========= =================
   phase gain run coarse, phase bench, tt        gain_db   -6.215 dB -6.147 dB 763 s, 742 s (1)
   phase gain run coarse, phase bench, ss_hot    gain_db   -8.485 dB -8.462 dB 129 s, 75 s (2)
   phase gain run coarse, deck of run A, ff_hot  gain_db   -5.826 dB -5.838 dB 123 s, 100 s
   phase gain run coarse, deck of run A, ss_cold gain_db   -8.432 dB -8.420 dB 78 s after
   compress coarse, 3 ns settling, ff_hot        p1db_dbm  3.44 dBm  3.44 dBm  179 s, 142 s
   compress coarse, 3 ns settling, tt            p1db_dbm  4.01 dBm  3.97 dBm  176 s, 128 s
   compress coarse, 3 ns settling, ss_hot        p1db_dbm  5.63 dBm  5.77 dBm  147 s, 82 s (3)
   noise coarse at f_LO/32, ff_hot               nf_db     7.244 dB  7.522 dB  141 s, 64 s (3)
   noise coarse at f_LO/32, ss_hot               nf_db     6.647 dB  7.142 dB  93 s, 39 s (3)
   startup 20 ps, trtol=20, 7 ns, ss_hot         phases_ns 4.350 ns  4.364 ns  100 s, 44 s
   startup 20 ps, trtol=20, 7 ns, ss_cold        phases_ns 4.342 ns  4.352 ns  82 s, 38 s
   startup 20 ps, trtol=20, 7 ns, ff_hot         phases_ns 3.657 ns  3.664 ns  122 s, 57 s
   ============================================= ========= ========= ========= =================

   (1) The whole nominal phase run, with the search and the sweep at 5 ps. Its gain run took 122 s against 95 s, and no other figure moved. (2) The gain run alone, in a whole phase run whose sweep was also coarse; the sweep's figures of that run are the ones given above. (3) The runs before and after were made minutes apart, each beside another trial of the same bench, under the same load.

   A tenth of the margin is 0.05 dB for the gain (ss_hot), 0.64 dB for P1dB (ff_hot), 1.28 dB for the noise figure (ff_hot) and 1.56 ns for start-up (ss_hot). The coarse gain run reads higher, so the gain also stays above -8.5 dB at every corner. Start-up's window shift went from 0.0 to 1.2 ps at ss_hot, 2.7 ps at ss_cold and 0.4 ps at ff_hot, and its array skew moved by 0.2 ps at most (-1.1, -1.0 and -2.1 ps), against 52 ps at which the bench fails.

   Each compress level is read after it settled. A scratch sweep held each level for the settling time and two IF periods and read both periods. With 3 ns of settling the two windows of a level agreed within 0.034 dB at ss_hot with the coarse step, the slowest corner. With 2 ns they agreed within 0.011 dB at ff_hot (5 ps step) but only within 0.074 dB at ss_hot, so 2 ns was not kept. The coarse step itself moved the gain at -6 dBm, which is read from 7 ns as before, by -0.08 dB at ss_hot. A 20 ps cap with trtol=20 on the compress sweep read 0.39 dB less gain at -6 dBm at ss_hot and moved P1dB from 5.63 to 6.75 dBm there, so only the startup deck, which reads edges alone, uses it.

   With these ratios applied to the CPU that each bench took in run A (from its decks' own run times), ``make check`` should take about 148.1 CPU minutes, 19.1 minutes less than run A. The phase gain runs save about 164 s, the compress runs 265 s and the thick-oxide fault's copy of them 260 s, the noise runs 269 s and the startup runs 185 s. That is still above 140 CPU minutes. The rest of the element time is in the trim searches of the match and phase benches (about 2,280 s in run A) and the eight-code sweeps (about 3,360 s), which keep the 5 ps step for the reasons above. Coarse nominal sweeps would save about 440 s more, and only at the cost of the model agreement row. The clean-clone sign-offs with these cuts measured 118.3 CPU minutes and 34.7 minutes of wall time (run C) and 97.1 CPU minutes and 28.7 minutes (run D, with the wider mixer), so most of the difference from run A is the speed of the machine (see below).

Trim search at code 0
   With the new phase generator and the drawn slice, Re(Z_in) at f_LO reads 37 to 42 ohm at trim code 4 and 40 to 44 ohm at code 1, so every compare is 0 and the search keeps code 0 at every corner. The wider phases settle more of the sampled charge, and the extracted bit nets carry 14 to 42 fF of wiring each, so the sampled capacitance is larger than the trim range was centred for. Not fixed: S11 meets its row at code 0, and the trim range is on the pending list.

   Second attempt (element S11 pairs through element::s11_pair on copies of the extracted netlist), every capacitor of the slice (bank, 3/4 capacitors, trim base and trim bits) scaled to 62% of its area in the extracted netlist, which by R_BB = 1/(2 f_LO C_s) should have raised Re(Z_in) by about 10 ohm: S11 pair at tt, trim code 4, 38.7 ohm went to 42.0 ohm. Third attempt, the sampling switches scaled instead: xmst at half and a quarter width read 38.7 and 39.2 ohm, xmsa and xmsb at half width 39.5 ohm. With every sampling switch removed, so that the slices draw no charge at all, the pin still reads 65.7 - j44.2 ohm. The mixer, the pad and the LO drive alone put 10.5 mS and 467 fF across the pin, and the slices add 10.8 mS and 2.8 mS of susceptance at code 4. Re(Z_in) reaches 50 ohm only when the slices draw about half of their present charge, and because the large side of each slice settles partially, the charge drawn follows the capacitance weakly (62% of the capacitance gave 3.2 ohm). That would take capacitors far below the fixed part that the end phases need, so a compare at 50 ohm cannot sit in the middle of the trim range with this mixer. Out of reach within the plan; the review table has the case.

Trim search out of range at the slow corners
   With the compare on the conductance and the trim step widened from 2 to 4 units (base 2, bits 4, 8 and 16), the search kept codes 2, 7, 7 and 1 at tt, ss_cold, ss_hot and ff_hot (match bench, schematic slice). Code 7 read 21.90 and 20.95 mS at ss_cold and ss_hot against thresholds of 22.60 and 22.32 mS, and one code moved G by only 0.26 to 0.5 mS there, against about 1.1 mS at tt. xmst and xmzt were still the 24 and 12 um sized for 16 trim units, so the 30 units of code 7 neither charged nor emptied in the slow phases. Second attempt, xmst and xmzt at 48 and 24 um and the bit switches at 3 um per unit: codes 1, 5, 6 and 0, with code 1 at ff_hot 0.24 mS above its threshold. Third attempt, the same without the 2-unit base: codes 2, 6, 7 and 1, with code 7 at ss_hot 0.03 mS below its threshold. At code 4, G spans 20.5 to 25.6 mS over the four corners, more than the six codes from 1 to 6 cover at the slow corners' step, because the shunt of the crossing phase lines (see below) is largest at the fast corners. The third attempt is the design, and the trim range stays on the pending list until the crossing is moved.

S11 pairs read before the baseband settled
   The S11 pair reads four LO periods from 4.5 ns, about 1.1 ns after the clock path runs in order. Both decks of the first search step at tt (trim code 4) were run on to 12.5 ns from the clean-clone sign-off's own decks, and Re(Z_in) read 39.5 ohm in the bench's window, 41.8 ohm from 6.5 ns and 42.0 ohm from 8.5 ns on, while S11 moved from -12.66 to -12.57 dB. The C_BB nodes are still charging in the bench's window, so Re(Z_in) reads about 2.5 ohm low. Every compare of the search reads 37 to 44 ohm against 50 ohm, so no answer changes, and the S11 row moves by 0.1 dB. A later window would add about 3 ns to each of the 32 S11 runs of a sign-off corner set and is left for the trim range, which is the only figure that it would serve.

   The compare on the conductance needs the settled reading, because one trim code moves G by only 0.5 mS at ss_hot. Both decks of a pair at trim codes 3 and 4 were run to 11.7 ns at tt and ss_hot (schematic slice, bank code 0) and read in windows of one LO period. The old window, four periods from 4.5 ns, read G 0.7 to 0.9 mS high at tt and 2.5 to 2.6 mS high at ss_hot. A window from 8 ns still read up to 0.09 mS above the window from 10 ns at ss_hot, a sixth of the 0.51 mS between codes 3 and 4. From 9 ns the window 2 ns later moved G by at most 0.006 mS at tt and 0.028 mS at ss_hot, against 0.89 and 0.51 mS between the codes, so the pair now reads one LO period from 9 ns. One and four periods from the same start differ by less than 0.02 mS once the baseband has settled.

Sweep code 0 read before the baseband settled
   The eight-code sweep read code 0 from 5 ns, 1.6 ns after the clock path runs in order. Code 0 held alone at trim code 4 for 23.3 ns (schematic slice) read one IF period from 5, 8 and 10 ns at 98.36, 97.57 and 97.56 degrees at tt, and at -118.30, -118.87 and -118.90 degrees at ss_hot. The old window was 0.80 and 0.60 degrees off, and a window from 8 ns is within 0.03 degrees of one 2 ns later, so the sweep now reads its first code from 8 ns. Appending code 0 to the end of the sweep would have cost 14.3 ns of element time against 3 ns for the later start.

Shunt conductance at the pin with no slice sampling, not fixed
   With no slice sampling, the first drawn element read 10.5 mS at the pin, against about 4 mS that the harmonic shunt of 4.3 (R_s + R_on) explains. Most of the rest comes from the element's own phase lines. At tt they cross at 47% of vdd and are 102 ps wide at half supply, not 32 to 35% and 94 ps as in the phase generator's block bench, so two neighbouring mixer switches are both above 0.4 V for about 10 ps at every handover, and neighbouring baseband nodes share charge through the RF node. The pairs below ran at tt (schematic slice, bank code 0, trim code 4, read over two LO periods from 12 ns) on scratch copies of the element and its rig:

   ================================================================= ====== ======
   Run                                                               G (mS) B (mS)
   ================================================================= ====== ======
   slices sample a 0 V source in place of bb, lines keep their load  6.63   6.63
   as above, mixer gates driven by stiff copies of those lines       6.43   6.65
   s lines held low                                                  6.90   6.62
   s lines held low, no pad                                          6.28   4.50
   s lines held low, kickback of a run without RF subtracted         6.86   6.52
   slices removed                                                    7.66   6.63
   s lines held low, ideal gates, 40 ps edges crossing at 48% of vdd 6.81   6.80
   s lines held low, ideal gates, 40 ps edges crossing at 33% of vdd 4.38   6.53
   s lines held low, ideal gates, 10 ps edges with a 3 ps gap        4.29   6.16
   ================================================================= ====== ======

   The pad estimate adds 0.6 mS through the harmonic shunt, the drive impedance of the lines 0.2 mS, and the kickback cancels in the pair to within 0.04 mS. Ideal gates with the element's crossing read 6.81 mS and with a crossing at 33% of vdd 4.38 mS, so the crossing accounts for about 2.4 mS. With ideal lines that do not overlap, the pin reads close to the harmonic shunt itself (4.15 mS with R_on of 5.99 ohm). Holding s low or removing the slices takes gate off the lines, which then cross higher (49% with s low), so both ways of stopping the sampling read more than the element's own shunt. The 10.5 mS of the first drawn element came from its drawn slice and the earlier phase generator, which these runs do not repeat. The crossing is set by the phase generator and is not moved here.

kT/C spread over the Nyquist band of one slice
   The first noise estimate spread the sampled kT/C of a path over the Nyquist band of f_LO, as if one slice sampled each baseband node. Slices a and b each sample it once per period, half a period apart, so the node is sampled at 2 f_LO and its kT/C density is half as large, and the kT/C factor was read twice too high (7.68 dB at tt, of which 81% kT/C). The estimate now takes the sample rate as twice f_LO, and its test fails if either factor of 2 is dropped.

Decks side by side that ran one at a time
   element::run started the two decks of an S11 pair (and the four quadrants of the 32-code bench) at once but read their output through pipes, one after another. An element log is about 74 kB, more than a pipe holds, so every run after the first stopped writing until the runs ahead of it had ended and been read. In the 32-code bench at ss_cold the second quadrant ended 9.6 minutes after the first. Each ngspice now writes its log to a file, and the quadrants of the 32-code bench overlap. A clean-clone sign-off with the S11 pairs side by side took 182.9 CPU minutes and 53.4 minutes of wall time, and one with the decks of each pair one after the other 180.2 and 56.1 minutes, so the choice moves neither by much. The pairs run one after the other, as in the last of those sign-offs.

CPU time that moved with the machine
   The same S11 deck (the first search step at tt) took 17.7 s of CPU alone on the idle machine at the start of the session and 31.5 s alone on the idle machine right after the last sign-off, and 26 to 30 s inside both of the last two sign-offs. The CPU minutes of ``make check`` therefore move by more than any change of the benches in between: 155.6 minutes at the start of the session (before the noise bench's gain run and the short characterisations) and 180.2 minutes at the end. At the speed measured first, the last sign-off would have taken about 100 CPU minutes. The budget is judged on the measured figure: 118.3 CPU minutes in run C and 97.1 in run D, the clean-clone sign-offs before and after the mixer was widened. Run E, the clean-clone sign-off of the next landing, which changed documents only, printed the same figures as run D in 387.5 CPU minutes and 115.8 minutes of wall time. Each deck of its match run at tt took 94 to 106 s, while in run D a whole match run of six to eight decks took 108 to 177 s, so the machine ran about four times slower. The benches were not cut for this, and the budget stays open (``cpu_budget`` in the pending list).

Code map from the slice alone
   A map chosen from the slice's own weights left 3.10 degrees RMS at ss_hot in the element, with the alpha end of the quadrant 2.6 degrees shorter than the slice alone predicted. The alpha side of a bus comes from the path that the mixer samples a quarter of an LO period later, which was taken to turn it back by 2.8 degrees at f_LO/32, and the generator included that delay, after which the element read 2.96 degrees at ss_hot. The short alpha end came from the shared switch of the first drawn slice, and the delay does not exist in the element (Model, "Quarter-period turn that the element does not have"), so the generator now chooses the map from the slice's own weights again.

Conversion gain given without its reference
   The phase bench divides the differential I output by the voltage at the rf pin, behind the 150 fF pad estimate, which is an accepted definition of the row, and the datasheet gave the gain without saying so. A user who refers the gain to the available power of a 50 ohm source reads less, because the input reflects. Transistor runs outside the project's benches, made for a review of the documents, read the gain referred that way below -9 dB at ss_cold and ss_hot. The datasheet now gives the reference and that result. The circuit and the bench are unchanged.

S11 given for 2.4 GHz at every IF
   S11 is read with the RF at exactly f_LO, and the pin table gave it for 2.4 GHz while the element is specified for an IF up to f_LO/32. Away from f_LO the C_BB of each path shunts the slices' switched-capacitor resistance, the input turns capacitive, and the trim centres the conductance at f_LO alone. Transistor runs outside the project's benches, made for a review of the documents, read S11 above -8 dB with the RF at f_LO + f_LO/32 at every corner. The pin table and the notes of the datasheet now say that the match narrows as the IF grows and fails at the top of the band.

Noise estimate without the kT/C of the bus transfers, not fixed
   The noise bench holds the front end still and adds only the kT/C that slices a and b sample from the baseband nodes. It leaves out the kT/C of the transfers onto the buses (the output and empty transfers and the charge sharing on the buses). An estimate from the I+ bus's capacitance and the transistor signal gain, made for a review of the documents outside the project's benches, put that term well above everything that the bench counts, and the 65 nm original names kT/C as its dominant noise. The stretch row's figure is therefore a lower bound, and the README and the datasheet say so (``noise_bus_ktc`` in the pending list).

Compression
-----------

Compression levels read before the baseband settled
   The recorded sweep ran each RF level as its own element run and read it from 5 ns, and its gain did not fall steadily with level at ss_hot and ff_hot. A first stepped sweep at f_LO/8 with 1 ns of settling after each step, read from 6 ns, gave two successive windows of the same level up to 0.65 dB apart at tt (scratch run, -15 to +9 dBm). The baseband settles with a time constant near 1.1 ns, so the bench now reads each level 4 ns after its step and the first from 7 ns. Two windows per level then agreed within 0.005 dB at ss_hot and ff_hot. The sweep moved from f_LO/16 to f_LO/8 to halve its windows, because six levels at f_LO/16 would have cost about 60 ns of element time per corner.

Fit against the pin amplitude
   The first fit took the RF pin amplitude of the lowest level, scaled with the source, as the node of the Rapp factor. The model applies the factor to its own RF node, so wherever its input impedance differed from the transistors' the model's P1dB moved with it: with the mixer switches at a tenth of their width, the model read 3.85 dBm at the sweep's IF, against 2.70 dBm with the present fit on the same sweep. The fit now takes the node from the model without compression, and the model at the sweep's IF reads within 0.45 dB of the P1dB interpolated between the transistor levels at every corner.

Gain that rises before it compresses at ss_cold and ss_hot, not a settling error
   The stepped sweep of the clean-clone sign-off reads -34.907 dB at -6 dBm and -34.802 dB at 7 dBm at ss_cold, and 0.031 dB of rise at ss_hot, before the gain falls from 10 dBm on. Both levels were run again at ss_cold from the sign-off's own deck, each held from the start for 21 ns and read in four windows from 7 to 17 ns: -34.907, -34.889, -34.888 and -34.888 dB at -6 dBm, and -34.797, -34.792, -34.792 and -34.792 dB at 7 dBm. The rise of 0.096 dB is the settled gain, so it is a slight expansion of the element and not a window read too early, and the sweep's readings lie within 0.02 dB of the settled ones. The fit takes these levels as they are.

Model P1dB taken for the element's in band
   The P1dB row reads the model, whose compression is fitted to a transistor sweep at a 300 MHz IF and then swept in band, and the README said that no transistor run in band had checked it. Transistor runs in band outside the project's benches, made for a review of the documents, compressed at a lower input power than the model gives at every corner, although they still met -3 dBm. The README and the datasheet now say that the model's P1dB is optimistic. The fit is unchanged.

Model
-----

Model quadrant narrower than the transistors' at ss_cold
   The phase run at four corners (``signoff sim signoff/beam.toml phase --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4``, extracted slices) read model agreement 1.50 degrees at tt, 2.69 at ss_cold, 1.03 at ss_hot and 0.58 at ff_hot. At ss_cold the transistors put code 0 at -38.79 degrees and the model at -36.10, and the transistors' quadrant spans 73.3 degrees against 70.1 in the model. The model's quadrant is symmetric about its middle, while the transistors' is not (code 7 at 34.48 degrees in both). The attempts below are model reruns on the transistor sweeps of that run, with the mixer figures of the same run and only the slice characterisation changed, unless a line says otherwise. The transistor sweep itself was checked first: a DFT window 0.5 ns earlier moves code 0 by 0.01 degrees at ss_cold, so the code is settled there, but by 1.36 degrees and 2.5% in amplitude at tt, where code 0 is still settling from the start of the run.

Slice clocked with the phase generator's block bench
   The phase generator's block bench (``benches/phases.sp``) was run at the corner with the element's extracted slices, and one settled period of each phase line was repeated as the PWL source of s, r, o and z in the characterisation. Model agreement went to 5.97 degrees at ss_cold and 2.26 at tt, with the model's quadrant narrower still. The block bench drives the generator from 93 ps linear ramps and does not stand for the element's lines. Its lines are 90.1 ps wide at half supply at ss_cold and peak at 99.8% of vdd, while ph0 of the element in the function run at ss_cold_bcs (``make crossed``) is 99.4 ps wide, peaks at 102.9% of vdd and rises in 41 ps from 20 to 80%. The characterisation also took 145 s of CPU instead of 44 s, because every PWL point is a breakpoint.

Slice clocked with the element's own phase lines
   The element was run alone for 5.5 ns (the element rig without the idle load, whose own clock path leaves the element's lines alone), and one settled period of ph0 to ph3 after 5 ns was repeated in the characterisation, thinned to the points that linear steps need (45 per line). The s line read 100.3 ps wide at half supply and 103.0% of vdd at ss_cold, and 99.9 ps and 104.3% at tt. Model agreement went to 4.50 degrees at ss_cold and 2.23 at tt. The real lines rise slowly and cross their neighbours at about a third of vdd, so the small side of a code takes more charge than with the ideal lines (18 ps edges and a 6 ps gap), and the quadrant narrows. The run cost about 20 s of CPU and the characterisation 101 s instead of 44 s. Taken back, because it moves the model away from the transistors at both corners.

3/4 capacitors that keep their own level after o
   The characterisation loaded each bus with 300 fF of its own. That capacitor charges to the level of its one side, so after o each 3/4 capacitor keeps its own level, z leaves 15 to 27% of it, and the residue is shared again at the next r. The residue adds most to the small side of a code, which narrows the quadrant. In the element each bus carries the packets of four elements, so a 3/4 capacitor leaves o near the bus level instead. The model's characterisation now holds every bus at 0 V (the code map's characterisation keeps its capacitors). Model reruns read 1.19 degrees at tt, 2.27 at ss_cold, 1.20 at ss_hot and 0.55 at ff_hot, and the characterisation took 58 s of CPU at ss_cold instead of 44 s. The phase runs through signoff printed the same figures at tt and ss_cold (``signoff sim signoff/beam.toml phase --corner tt,ss_cold --samples 0 -j 2``) and at ss_hot (the same at ss_hot), so the row passes at tt and ss_hot and misses at ss_cold. The element's own lines together with the buses at 0 V read 3.72 degrees at ss_cold and 1.77 at tt.

Quadrant asymmetry at ss_cold, not fixed
   With the buses at 0 V the model still puts code 0 at -36.52 degrees at ss_cold against -38.79 in the transistors, and code 3 at -5.00 against -3.83, while codes 5 to 7 agree within 0.2 degrees. The model's weights and its 87.19 degree turn of the alpha side are symmetric about the middle of the quadrant, so an error at one end alone must come from something that treats the alpha side apart from the 1-alpha side in the element. The bus level that a 3/4 capacitor keeps after o is not it, because both sides that meet on a bus take it back alike. The phase generator's lines, the mixer's R_on and C_BB and the N-path filtering of bb are the same for both sides of a slice and move both ends of the quadrant together. The turn of the alpha side is the one term of the model that treats the sides apart. With the model's equations recomputed from the same parameter files and the turn set to 84.38, 87.19, 90.00 and 92.81 degrees, the largest difference reads:

   ======= ===== ===== ===== =====
   Corner  84.38 87.19 90.00 92.81
   ======= ===== ===== ===== =====
   tt      2.36  1.19  2.14  3.51
   ss_cold 3.59  2.27  1.49  2.69
   ss_hot  1.51  1.20  2.16  3.50
   ff_hot  1.63  0.55  1.89  3.24
   ======= ===== ===== ===== =====

   The quarter-period turn fits every corner but ss_cold, where the alpha side behaves as if the quarter-period delay were not there. No single turn meets 1.5 degrees at every corner, so the turn must come from a block run at the corner, for example from the timing of the packets on a bus, before the row can pass at ss_cold. The cause has not been found.

Alpha side scaled in the model
   The model's equations were rerun on the parameter files of a clean-clone sign-off (tt, ss_cold, ss_hot, ff_hot) with one term changed at a time and compared against the transistor codes of the same run. The base reads 1.24, 2.32, 1.15 and 0.60 degrees (the transistor phases taken to two decimals). C_BB at 0.9 and 1.1 times moves ss_cold to 2.39 and 2.27 degrees, and the sampled capacitance at 0.92 and 1.08 times to 2.36 and 2.29, so neither the baseband pole nor R_BB sets the asymmetry. The alpha-side voltage of every bank code scaled by one factor reads:

   ======= ===== ===== ===== ===== ===== =====
   Corner  1.00  1.05  1.08  1.10  1.12  1.15
   ======= ===== ===== ===== ===== ===== =====
   tt      1.24  1.23  1.50  1.68  1.84  2.09
   ss_cold 2.32  1.86  1.60  1.44  1.28  1.35
   ss_hot  1.15  0.84  0.91  0.96  1.01  1.12
   ff_hot  0.60  0.20  0.41  0.57  0.74  0.99
   ======= ===== ===== ===== ===== ===== =====

   A share of the 1-alpha side added to the alpha side reads 1.48, 2.60, 1.10 and 0.63 degrees at +1%, and 1.02, 2.05, 1.26 and 0.87 at -1%, and 1.29, 1.77, 1.50 and 1.14 at -2%, so it never brings ss_cold within the row. At ss_cold the transistors behave as if the alpha side carried 9 to 12% more than the slice characterisation gives, and at tt at most 7% more, so no correction of the model's own terms meets 1.5 degrees at every corner. The difference lies between the slice characterised alone and the slice in the element at ss_cold, and it has not been found. Three attempts are recorded for this row.

Quarter-period turn that the element does not have
   With the ratio-exact slice, the model missed its agreement row by about the same amount at every corner (1.77, 1.82, 1.70 and 1.78 degrees at tt, ss_cold, ss_hot and ff_hot in the clean-clone sign-off of the last landing), and its differences grew in a straight line from code 0 to code 7. The transistors' quadrant spanned 79.29 degrees at tt with the IF at f_LO/32 and 79.07 degrees with the RF at f_LO in four phases (``make low-if``), so it does not depend on the IF, while the model's spanned 76.11 and 78.59 degrees. The alpha side of a bus comes from the next path, whose slice samples it a quarter of an LO period after the 1-alpha side's slice samples its own path, and dumps it a quarter period after the other dumps. The bus adds each side's packets at the time they are dumped, so the sampling delay cancels against the dump delay, and the sides meet at exactly 90 degrees at every IF. The model's equations rerun on that sign-off's parameter files against its transistor codes read the largest difference below:

   ======= ========================= ============ ===========================
   Corner  turned back by the delay  no turn      turned on by the delay
   ======= ========================= ============ ===========================
   tt      1.76                      0.34         1.24
   ss_cold 1.80                      0.45         1.49
   ss_hot  1.68                      0.69         1.59
   ff_hot  1.77                      0.35         1.33
   ======= ========================= ============ ===========================

   The model and the code map generator now put the sides at 90 degrees, and the map was chosen again from the committed characterisations (codes 0 3 7 12 19 24 28 31, 1.28 degrees RMS at the worst corner, against 1.47 with the turn). The phase bench at ss_hot with the new map (``signoff sim signoff/beam.toml phase --corner ss_hot --samples 0``, extracted slices) reads 1.02 degrees RMS against 1.76, the model agrees within 0.44 degrees, and the gain stays at -8.485 dB.

Null from the mixer's and one slice's draw, not fixed
   The null bench draws mismatch in the mixer and one slice, whose weights the model applies to all eight slices, and leaves out the draw of the divider, the phase generator and the other seven slices. The pending list said that the clock path's quadrature alone could limit the null to about 30 dB and that the row was met without it. Transistor runs outside the project's benches, made for a review of the documents, drew the mismatch of the whole element at ss_hot and trimmed each sample by its own search, and the null of two elements then failed 25 dB in some draws. In those draws the sample's phase and gain at the same code were offset from a nominal element's by more than the 11.2% of vector error that 25 dB allows, and the model's draw has no term that makes such a common offset. Both statements are withdrawn, and the element does not meet the null row (``null_clock_draw`` in the pending list).

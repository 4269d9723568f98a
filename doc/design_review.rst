Design review
=============

The plan of the element was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and ran no simulation. The table keeps every finding, the fix that the plan and the circuits carry, and the test or run in this project that covers it. A second review of the plan added rows 12 to 14, and a review of the first element, made by reading its netlists and running its benches at four corners, added rows 15 to 26. A review of the landed element added rows 30 to 37, and a review of the plan revised for them added rows 38 to 42.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - S11 and the trim compare read 75 MHz away from the LO see the baseband pole, so Z_in is near 35 - j19 ohm, S11 fails at tt and the compare never reads 1.
     - high
     - Z_in is read at exactly f_LO with the baseband at DC, from the difference of two runs with the RF source at 0 and 180 degrees, which cancels the LO kickback.
     - ``match`` bench at every corner (``element::s11_pair``); the measurement test "impedance real part with kickback".
   * - 2
     - The kit's bondpad subcircuit holds no device, so a bench that uses it adds no pad load.
     - medium
     - Every element bench puts an explicit 150 fF estimate of pad and ESD capacitance at the RF pin.
     - ``benches/element_rig.inc``, included by every element bench.
   * - 3
     - Phase referenced to the RF source carries clock-path delay, pipeline delay and the baseband pole, tens of degrees that are the same for every code, and an unfixed sideband can read the quadrant step as -90 degrees.
     - high
     - Every phase is taken relative to the mean over the codes of the same run, and the RF tone is always above the LO.
     - ``phase`` and ``function`` benches; the measurement tests "a known clock-path offset gives no phase error" and "quad step of the upper sideband".
   * - 4
     - Without the N-path harmonic shunt in Z_in, the planned sampling capacitance gives 42 to 45 ohm and the search returns code 0 at every corner.
     - high
     - C_s of about 0.82 pF at mid trim, trim units of 2, 4 and 8 spanning -19% to +14%; the trim step is now 4 units (rows 31 and 41).
     - ``match`` bench prints the trim code at every corner, which must move away from 0 and 7 with the capacitor corners.
   * - 5
     - Each phase drives 24 slice switches and one mixer switch, not 20.
     - medium
     - 25 switch gates per phase in the power budget.
     - ``benches/phases.sp`` reports the per-phase gate capacitance; ``function`` bench power at tt.
   * - 6
     - Switches sized for 5 tau at ss_hot give 1.2 to 2.6 pF of gate per phase and 44 to 57 mW for the phases alone.
     - high
     - C_s lowered to 0.82 pF; the gate width per phase is held near 500 um and measured before anything is drawn.
     - ``function`` bench power at tt; the per-phase gate capacitance in the datasheet.
   * - 7
     - Node capacitance on the alpha and 1-alpha nodes acts as more offset, and with 2 units of junction on top of 2-unit offsets the best map leaves 3.7 degrees RMS.
     - high
     - The fixed part of each side, offset and node together, is held at 2 units or less, with the offset drawn net of the node capacitance.
     - ``slice`` bench of the drawn slice at every corner, which prints the phase of every mapped code and the extracted fixed part of each side; ``make codemap-char`` prints both end phases of the characterised slice (``slice_phase_min_deg``, ``slice_phase_max_deg``).
   * - 8
     - A fixed capacitor or one slow switch as the idle load leaves idle charge behind, so the single-element gain reads 0.3 to 0.8 dB high.
     - high
     - pre0 to pre3 leave the element; the idle load has three 3/4 capacitors per bus and phase, each with its own slice-sized switches, whose gates follow the element's own phase lines through ideal sources, so they load neither the lines nor vdd.
     - ``spice/beam_idle.spice`` in every element bench; ``make idle-check`` compares four live elements with one element and the idle load at tt and ss_hot and reads 12.13 and 12.08 dB with the 150 um mixer, inside 12.0 +- 0.2 dB, since the idle load is written from the extracted slice (row 32).
   * - 9
     - R_on of about 17 ohm at ss_hot and the baseband pole at 75 MHz were not booked, which leaves -9.7 dB coherent gain at ss_hot.
     - high
     - Mixer switches sized for 10 ohm at ss_hot; gain read in band at f_LO/64 on the weakest code.
     - ``phase`` bench gain at every corner.
   * - 10
     - Null depth normalised to one element reads 6 dB low for the same vector error.
     - medium
     - Null depth is the sum at 0 and 0 degrees over the sum at 0 and 180 degrees.
     - The null bench and its measurement test come with the model; both are on the pending list.
   * - 11
     - About 160 element transients approach the run-time limit and were never added up.
     - high
     - Eight codes stepped in one transient, a per-bench CPU table measured on the first element, faults aimed at short benches.
     - The CPU table in the README.
   * - 12
     - The trim search cannot tell a compare of 0 from one that is not ready, so a search that samples early ends at code 0.
     - high
     - A trim_valid pin, synchronised like trim_cmp; the compare is read only on a rising edge of trim_valid, which must fall before the next step starts.
     - ``benches/trim_tester.sv`` answers many clocks late and holds the opposite, stale level between answers, in the ``match`` and ``phase`` benches.
   * - 13
     - lorst reaches the divider unretimed, so a release near a latch's decision point starts two elements one input period apart and the array sum becomes a null.
     - high
     - The divider retimes lorst on the 4.8 GHz input before it releases the latches.
     - ``startup`` bench, which releases lorst 50 ps before a rising edge and 5 ps inside both ends of the allowed span at every corner, and compares the ph0 edges (``window_shift_ps``, 0.0 ps at every corner).
   * - 14
     - Switches sized for 5 tau at code 31 put about 3 units of junction on the alpha node, so no offset capacitor fits and the end phases miss 5.6 and 84.4 degrees.
     - high
     - Switches are sized for a fixed part of 2 units including wiring, and settling is judged by the phase and gain rows across corners.
     - ``slice`` bench at every corner and ``make codemap-char``, which print the end phases of the drawn slice (8.0 and 81.8 degrees at tt with ideal clock edges, so the 5.6 and 84.4 degree condition is not met and the RMS phase rows bind).
   * - 15
     - The phase generator was judged in a bench with ideal 25 ps source edges and a lumped gate load, which showed 85 ps and 96% of vdd at ss_hot while the element's phases there were 51 ps wide and peaked at 0.78 V.
     - high
     - The block bench drives the generator from sources with the divider's measured edges and loads it with the mixer, the eight slices and the wiring of the element; widths, gaps and peaks are judged at the switch gates at every corner.
     - ``phases`` bench at every corner; ``startup`` and ``function`` benches on the whole element.
   * - 16
     - The element paid for the idle load's gates through pre0 to pre3, about a third of its phase-generator power.
     - high
     - pre0 to pre3 left the element. The idle load first ran its own copy of the divider and phase generator on vddidle, which doubled the CPU of every element run; its gates now follow the element's phase lines through ideal sources, which draw nothing from vdd.
     - ``function`` bench power at tt. The check that two clock paths released by one lorst start on the same LO edge is in the ``startup`` bench (``array_skew_ps``).
   * - 17
     - Stages tapered by 1.5 to 2.5 took 99 mW for 14 mW of C V^2 f on the phase lines.
     - high
     - The generator is budgeted from its final stage up with tapers near 3 to 4.
     - ``phases`` bench power at tt.
   * - 18
     - The AC-coupled converters lose their static level in reset and settle for up to 10 ns after the release (ss_cold), so the function run reads 159 degrees there.
     - high
     - DC-coupled converters hold the ring's state in reset and leave nothing to settle after the release.
     - ``divider`` bench at every corner (settle_ns, 1.41 ns or less); the ``function`` bench at ss_cold.
   * - 19
     - A code map chosen from tt alone ignores how partial settling moves the weights at the other corners.
     - medium
     - The map is chosen from the slice characterised at all four corners, for the least worst-corner RMS error (``make codemap-char``).
     - ``slicechar`` bench at every corner; ``phase`` bench at every corner.
   * - 20
     - The noise estimate was read at bb0, ahead of the weights and the averaging, and gave 1.7 dB against 18 dB on the 65 nm original.
     - medium
     - The front end is held in each phase for .noise, the sampled kT/C of the slices is added, and both are referred to the I output through the gains of one transistor run.
     - ``noise`` bench, a stretch row, as a lower bound without the kT/C of the bus transfers (``noise_bus_ktc``).
   * - 21
     - A fixed part made of junctions alone does not follow the MIM corner, so code 0 read 7.73 degrees at ff_hot against 6.84 at tt.
     - medium
     - The extracted fixed part of each side is reported at every corner. No offset cap_cmim is drawn, because the node alone makes up the fixed part (29.6 fF, 1.48 units at tt, row 39).
     - ``slice`` bench of the drawn slice at every corner (``fixed_na_units``, ``fixed_nb_units``).
   * - 22
     - A generator that reaches 95% at ss_hot within 30 mW is tight, because the phase lines alone take 14.1 mW.
     - high
     - The trim node's s and z switches were first halved (48 to 24 um and 24 to 12 um), since the trim search absorbs their partial settling. With the trim step widened to 4 units they are back at 48 and 24 um, because at 24 and 12 um one code moved the pin's conductance by only 0.26 to 0.5 mS at the slow corners (Design failures, "Trim search out of range at the slow corners"). The generator is budgeted from the final stage up.
     - ``phases`` bench power and gate capacitance at tt.
   * - 23
     - A divider at 48% duty and 2 degrees late leaves 93.6 ps of the quarter, and the gap and erosion then leave 60 to 70 ps.
     - high
     - The divider is held to 50 +- 1% duty and 90 +- 1 degrees at every corner, into the load of the phase generator's first stage.
     - ``divider`` bench at every corner (duty_i_pct, duty_q_pct, iq_deg); the timing budget from the divider to the switch gates stays with the phase generator.
   * - 24
     - Gain at ss_hot misses the partial settling of the sampled charge.
     - high
     - Full-width phases at ss_hot first, then the characterised amplitude in the budget.
     - ``phase`` bench gain at every corner.
   * - 25
     - 5 tau on s and 3 tau on z contradict a 2-unit fixed part, and the built z switch empties only part of the bank in one phase.
     - medium
     - The slice is designed to partial settling and characterised at every corner; the residual charge of the bank is a parameter of the model.
     - ``slicechar`` bench at every corner.
   * - 26
     - The mismatch share of the phase budget was half of what three seeds showed at tt.
     - medium
     - 1.0 degree for mismatch in the budget; three seeds at ss_hot as a recorded make target.
     - ``make mismatch-slow``, recorded in the README.
   * - 27
     - With every slice sampling switch removed, the pin reads 65.7 - j44.2 ohm at tt: the mixer, the pad and the LO drive put 10.5 mS and 467 fF across it, and the slices add 10.8 mS at code 4. Re(Z_in) reaches 50 ohm only if the slices draw about half of their charge, so a compare at Re(Z_in) > 50 ohm is 0 at every trim code and the search ends at code 0.
     - medium
     - None within this plan. Scaling every slice capacitor to 62% moved Re(Z_in) by 3.2 ohm and scaling the sampling switches by less than 1 ohm (Design failures, "Trim search at code 0"). A compare on the input conductance or on the reflection, or a smaller mixer and pad capacitance, would centre the search; S11 meets its row at code 0. The trim range stays on the pending list.
     - Trim search in the ``match`` and ``phase`` benches at every corner, which print each compare.
   * - 28
     - At ss_hot the side of a slice that carries the bank settles to about 55% through s, and ca and cb keep 23 to 27% of the dumped voltage after z, so both quadrant ends of the slice alone move inward (13.1 and 76.7 degrees) and the slice row reads 4.02 degrees.
     - high
     - The first fix tried, emptying ca and cb at 36 um with xmra and xmrb at 14 um, met the slice row (2.96 degrees) but cost the element 1.2 dB of gain at ss_hot and was taken back (Design failures, "Quadrant ends of the drawn slice at ss_hot"). The residue on ca and cb was not what compressed the element's quadrant. The ratio-exact slice of row 30 fixed the cause.
     - ``slice`` bench of signoff/slice.toml at every corner and at the nine crossed corners (``make crossed-slice``), and the ``phase`` bench of the element.
   * - 29
     - At sf_cold_hv (sf, 1.32 V, -40 C), a crossing that the supply and temperature ranges allow but no locked corner holds, the gap between neighbouring phases was 1.08 ps, because the clock buffers deliver the end of a phase through their NMOS and the start of the next through their PMOS.
     - medium
     - The third buffer stage's NMOS went from 60 to 81 um and the second stage's PMOS from 40 to 36 um (Design failures, "Gap closed at slow NMOS and fast PMOS").
     - ``make crossed``, the block benches at nine crossed corners, recorded in the README.
   * - 30
     - At ss_hot the mapped code 0 was +5.86 and code 7 -5.58 degrees off while the inner codes were within 0.83, and the quadrant spanned 68.0 degrees, because the side that carried the bank charged through one shared s switch and the bank switches in series while the side with the fixed part alone settled fully. All three mismatch seeds at ss_hot missed 3.0 degrees.
     - high
     - Ratio-exact slice: every bank bit and each shared node is sampled and emptied through its own switch scaled to its units (0.8 and 0.4 um per unit), so both sides of a code reach the same fraction of bb at every corner. Bank code 0 and code 31 of the extracted slice read 5.64 and 83.97 degrees at tt and 6.18 and 83.52 at ss_hot (Design failures, "Ratio-exact slice").
     - ``phase`` bench at every corner (1.17, 1.82, 1.76 and 0.98 degrees at tt, ss_cold, ss_hot and ff_hot in the sign-off of the landing that built it, and 0.68, 1.13, 1.03 and 1.07 degrees in run D, the clean-clone sign-off with the map of row 43); ``make mismatch-slow``; ``make codemap-char``, which prints the end phases of the characterised slice.
   * - 31
     - A compare at Re(Z_in) > 50 ohm can never be 1, because Re(Z_in) = G/(G^2 + B^2) is at most 1/(2B), 48.7 to 53.3 ohm with the pin's susceptance, so the search kept code 0 at every corner.
     - high
     - The compare is 1 while Re(Y_in) lies below sqrt(Y0^2 + Im(Y_in)^2) of the same reading, and the trim step is 4 units. The search still keeps code 7 at ss_cold and ss_hot and code 0 at ff_hot, because the pin's conductance spreads over more than the six middle codes cover (row 41).
     - ``match`` bench, which prints code, G, B, threshold and compare for every step at every corner; the measurement tests of ``measure::admittance``, ``measure::conductance_threshold`` and ``measure::trim_compare``; ``trim_range`` in the pending list.
   * - 32
     - The gain row was read at the most favourable trim code, and the +12.0 dB of four coherent elements was checked at tt only.
     - medium
     - The gain run uses the code that the search keeps (7 at the slow corners). ``make idle-check`` at tt and ss_hot read 11.46 and 11.30 dB, because the idle capacitors lacked the node wiring and junctions of the drawn slice and kept the residue that an idle element dilutes at r. The idle load is now written from the extracted slice (``tcl/gen_idle.tcl``) and the check reads 12.14 and 12.08 dB. The gain row then read -9.13 and -9.24 dB at ss_cold and ss_hot, below its -9 dB, and the mixer switches went from 100 to 150 um, which lowers R_on to about 5.7 ohm at ss_hot (Design failures, "Coherent gain below the row at the slow corners").
     - ``phase`` bench gain at every corner; ``make idle-check``.
   * - 33
     - The drawn-slice bench clocked the slice with ideal 30 ps pulses into one copy of the final stage, gave each bus a private 300 fF and read phase at 90 degrees while the map assumes 87.19, so it read 3.78 degrees against the element's 2.94.
     - medium
     - The slice bench runs the divider from the element's LO sources and the phase generator into lines loaded as in the element, loads the buses with the summing wires, the idle load and the next stage, and puts the two sides at 90 degrees as the map does (row 43). Its eight code phases were compared once with the element's at ss_hot (README, Slice layout).
     - ``slice`` bench of signoff/slice.toml.
   * - 34
     - Code 0 of the sweep was read 1.6 ns after the clocks ran, with a 1.1 ns baseband time constant, and the S11 window from 4.5 ns read Re(Z_in) 2.5 ohm low.
     - medium
     - The sweep reads code 0 from 8 ns (within 0.03 degrees of a window 2 ns later), the gain run from 8 ns, and the S11 pair one LO period from 9 ns (a window 2 ns later moves G by at most 0.03 mS). The idle check reads two windows 2 ns apart.
     - Design failures, "S11 pairs read before the baseband settled" and "Sweep code 0 read before the baseband settled"; ``make idle-check`` prints both windows.
   * - 35
     - 33 mW of drivers for 12.1 mW of line load, and the phase line at ss_hot stays above 90% of vdd for 43 ps of the quarter.
     - high
     - Not fixed. With the 100 um mixer each line carried 1027 fF of switch gate and 60 fF of wire (15.0 mW of C V^2 f for the four lines), and five structures other than the NAND-and-inverter chain were tried in the element without beating it (Design failures, "Phase generator within the 40 mW row"). The power row stays on the pending list.
     - ``function`` bench power at tt and the element's own line figures (width, gap, peak, crossing depth, time above 0.4 V and above 90% of vdd); ``phases`` bench power of each stage.
   * - 36
     - The null bench draws mismatch in the mixer and one slice. With the whole element's draw the null fails 25 dB at ss_hot in some draws.
     - high
     - Not fixed. The element misses the null row (``null_clock_draw``).
     - ``null`` bench.
   * - 37
     - The code map held at one IF, with the 2.8 degree turn of f_LO/32 built in.
     - medium
     - The map was chosen at both ends of the band from 1 MHz to f_LO/32. The turn itself does not exist in the element (row 43), so the weights and the map hold over the whole band, and the phase bench prints the model's error at 1 MHz beside the one at f_LO/32.
     - ``phase`` bench (``model_rms_phase_err_1mhz_deg``); ``make low-if``, which runs codes 0 and 7 on transistors with the RF at f_LO against the model at 1 MHz.
   * - 38
     - Per-bit sampling alone moves the end compression from s to r, because the side with the bank shares its charge with its 3/4 capacitor through the steering switches and the r switch in series.
     - high
     - xmra and xmrb are 15.6 um, 26 times a 0.6 um steering switch, so the bank, its node and the 3/4 capacitor share one time constant.
     - ``make codemap-char`` end phases at ss_hot (row 30).
   * - 39
     - Two drawn offset units on top of the node's own 1.45 to 1.8 units make about 3.5 units of fixed part.
     - high
     - No offset capacitor is drawn; the node is the fixed part.
     - ``slice`` bench: 29.6 fF, 1.48 units at tt, and 1.35 to 1.64 units of each corner's own unit capacitor.
   * - 40
     - The phase budget booked the map without the turn of f_LO/32.
     - high
     - The map was chosen with the turn for one landing. The element has no such turn (row 43), so the budget without it stands.
     - ``phase`` bench at every corner.
   * - 41
     - A conductance compare still lands at the ends while the trim step is smaller than the corner spread of the pin's conductance.
     - high
     - Step widened to 4 units and the trim switches scaled to it. The search lands on codes 1, 7, 7 and 0, because G at code 4 spans 18.7 to 26.3 mS over the corners, and on 0, 7, 7 and 0 with the 150 um mixer of row 32 (21.0 to 29.7 mS, run D). The shunt of the crossing phase lines (about 2.4 mS at tt) is the part that moves the most, so the range waits for the crossing to move.
     - ``match`` bench at every corner; ``trim_range`` in the pending list.
   * - 42
     - A self-timed gap would add a sensing gate and the final stage to the gap and leave about 30 ps of pulse at ss_hot.
     - high
     - The gap stays open loop; the phase generator is unchanged here.
     - ``phases`` bench at every corner.
   * - 43
     - The model and the code map turned the alpha side back by the quarter-period delay between the paths (87.19 degrees at f_LO/32), while the alpha side's slice both samples and dumps a quarter period after the 1-alpha side's, so the delay cancels on the bus. The transistors' quadrant spans 79.29 degrees at f_LO/32 and 79.07 degrees at a low IF at tt, and the model missed its agreement row by 1.70 to 1.82 degrees at every corner.
     - high
     - The model and the map generator put the sides at 90 degrees, and the map was chosen again (codes 0 3 7 12 19 24 28 31). With the sign-off's parameter files the model agrees within 0.34 to 0.69 degrees (Design failures, "Quarter-period turn that the element does not have").
     - ``phase`` bench at every corner (``model_agreement_deg``); ``make low-if``; the model tests, which hold the quadrant of an ideal file at 78.75 degrees at f_LO/32 and at 1 MHz.

madrona-beam datasheet
======================

madrona-beam is one element of an all-passive switched-capacitor beamforming receiver at 2.4 GHz, built as a hard IP macro on IHP SG13G2. It steers the phase of the received signal in 32 steps of 11.25 degrees and delivers its share of the signal as charge onto four summing buses (I+, Q+, I-, Q-) that every element of the array shares. The RF pin is matched to 50 ohm by a 4-path 25% passive mixer. Each baseband path of the mixer feeds two charge-redistribution slices, which weight it by an approximate sine and cosine and dump their packets onto the buses. No biased gm-stage sits ahead of the buses, so a strong interferer reaches the point where the beam cancels it without being compressed first.

The element runs from 1.08 to 1.32 V and from -40 to 105 C. The LO is applied at twice the carrier (4.8 GHz) and divided inside the element. A small control block (``rtl/beam_ctrl.sv``) on a 50 MHz clock maps the phase code to the switch lines of the slices and runs a trim search at test that sets the sampled capacitance for the lowest reflection at the pin.

::

    lop/lon 4.8 GHz ---> divider /2 ---> phase generator ---> ph0..ph3 (25%)
    lorst -------------> (CML, retimed)   (AND + drivers)        |
                                                                 v
    rf ---> mixer, 4 paths ---> bb0..bb3 ---> 8 slices ---> summing buses ---> bbip bbin bbqp bbqn
                                                 ^ a4..a0, t2..t0, quad3..quad0
    clk rst_n phase[4:0] trim_* ---> beam_ctrl --+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - rf
     - in
     - RF input, S11 -8 dB or less with the RF at f_LO after the trim search. The match narrows as the IF grows, and S11 fails -8 dB at the top of the IF band (f_LO/32)
   * - lop, lon
     - in
     - differential LO at 4.8 GHz, twice the carrier, AC coupled inside the divider. The divider divides by two from 3.0 to 6.0 GHz, but at 6.0 GHz its duty misses 50 +- 1% at the slow corners
   * - lorst
     - in
     - divider reset, active high, retimed on lop inside the divider (see `Divider reset`_)
   * - a4..a0, ab4..ab0
     - in
     - bank code and its complement, static
   * - t2..t0, tb2..tb0
     - in
     - trim code and its complement, static
   * - quad3..quad0
     - in
     - quadrant, one-hot, static
   * - bbip, bbin, bbqp, bbqn
     - inout
     - summing buses I+, I-, Q+ and Q-, shared with the other elements
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The static lines are driven by ``beam_ctrl``, which is synthesised from ``rtl/beam_ctrl.sv`` with standard cells on vdd:

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 48

   * - Port
     - Direction
     - Reset value
     - Function
   * - clk
     - in
     -
     - control clock, 50 MHz
   * - rst_n
     - in
     -
     - asynchronous reset, active low
   * - phase[4:0]
     - in
     -
     - phase code, where phase[4:3] selects the quadrant and phase[2:0] one of eight bank codes through the code map
   * - trim_in[2:0], trim_load
     - in
     -
     - trim_load writes trim_in into the trim shadow register
   * - trim_start
     - in
     -
     - a rising edge starts the trim search
   * - trim_cmp
     - in
     -
     - tester compare, 1 when Re(Y_in) at f_LO is below sqrt(Y0^2 + Im(Y_in)^2), with Y0 = 20 mS
   * - trim_valid
     - in
     -
     - trim_cmp is read on the rising edge of trim_valid
   * - trim_done
     - out
     - 0
     - the search has ended and the shadow register holds its code
   * - alpha[4:0], alpha_n[4:0]
     - out
     - 0, 31
     - bank code and its complement, to a4..a0 and ab4..ab0
   * - quad[3:0]
     - out
     - 0001
     - quadrant, to quad3..quad0
   * - trim[2:0], trim_n[2:0]
     - out
     - 4, 3
     - trim code and its complement, to t2..t0 and tb2..tb0

Control timing
~~~~~~~~~~~~~~

phase, trim_in and trim_load are sampled on the rising edge of clk. They must arrive within 6 ns (30% of the period) after the edge that launches them, which is the budget that the flow times. alpha and quad change together one clock after the edge that samples a new phase code. A code written by trim_load reaches trim one clock after the edge that loads it.

trim_start, trim_valid and trim_cmp can be asynchronous to clk, because each passes a two-stage synchroniser. trim_cmp must be stable at least one clock period before trim_valid rises, and trim_valid must fall before the next step. The logic testbench covers answers that come 16 to 55 clocks after the trim code moves and trim_valid high for 4 to 15 clocks, so you should keep the handshake within those ranges.

The release of rst_n is not timed by the flow, so it must be synchronised to clk outside the element. The flow times the routed block with a 5% derate at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

Operation
---------

Signal path
~~~~~~~~~~~

The divider turns the 4.8 GHz LO into four quadrature clocks at 2.4 GHz, and the phase generator forms from them four non-overlapping 25% phases, ph0 to ph3. Each phase lasts 104.2 ps. Path k of the mixer is on during ph_k and leaves its baseband node bb_k held on C_BB. Slice a of path k samples bb_k during ph(k+1), redistributes its charge during ph(k+2), dumps it onto the buses during ph(k+3) and is emptied during ph(k). Slice b of the same path runs half a period later. For quadrant q the 1-alpha side of path k goes to bus (k - q) mod 4 and the alpha side to bus (k - q - 1) mod 4, in the bus order I+, Q+, I-, Q-.

The RF tone is expected above the LO (f_RF = f_LO + f_IF). The baseband output is the differential voltage of each bus pair, averaged over every element on the buses.

Phase code
~~~~~~~~~~

phase[4:3] selects the quadrant and phase[2:0] selects one of eight bank codes out of 32. The map (``rtl/beam_codemap.svh``) is generated by ``rtl/gen_codemap.tcl`` from the extracted slice characterised at all four corners (``rtl/slice_char_*.csv``), choosing the eight codes with the least RMS error at the worst corner (1.28 degrees in the characterisation, at ff_hot). The alpha side of path k reaches its bus beside the 1-alpha side of path k+1. The slice of path k+1 samples its path a quarter of an LO period after the slice of path k and dumps it a quarter period later as well, so the two sides meet at exactly 90 degrees at every IF, and the map holds over the whole IF band from 1 MHz to f_LO/32 (75 MHz) for which the element is specified. At a low IF the transistors were run with the RF at f_LO in four phases (``make low-if``): the quadrant from code 0 to code 7 spans 79.07 degrees at tt and 78.39 at ss_hot, against 79.29 and 78.30 degrees at f_LO/32 in the phase bench of the clean-clone sign-off before the map was chosen again.

You can regenerate the map from the committed tables with ``make codemap``, or characterise the slice again and regenerate it with ``make codemap-char``.

Trim
~~~~

The capacitance C_s that the slices sample sets the baseband resistance R_BB = 1/(2 f_LO C_s) and with it the input match. A 3-bit trim adds capacitance on its own node of each slice, so it moves R_BB without moving the weights. The trim code is set once at test by a successive-approximation search from the MSB:

1. Assert trim_start. The search sets the shadow register to 4 (100) and trim follows.
2. Measure Y_in at exactly f_LO with the present trim code, and drive trim_cmp to 1 if its conductance Re(Y_in) is below sqrt(Y0^2 + Im(Y_in)^2), with Y0 = 20 mS. This is the conductance of the lowest S11 for the susceptance of the same reading, and more trim capacitance raises the conductance.
3. Raise trim_valid, then drop it. On a compare of 1 the bit under test is kept, and on 0 it is cleared. The next lower bit is then set and trim moves to the next code.
4. Repeat steps 2 and 3 for the remaining two bits. When trim_valid falls after the third answer, trim_done is asserted and trim holds the searched code.

A code found earlier can be written directly with trim_in and trim_load. trim_load is ignored while a search runs. The benches run the search at phase code 0 and read Y_in over one LO period from 9 ns, once the baseband has settled, from the difference of two measurements with the RF source at 0 and 180 degrees, which cancels the LO kickback at the pin.

Divider reset
~~~~~~~~~~~~~

The divider can start in either of two states, which would put the LOs of two elements 180 degrees apart. While lorst is high the ring is held with i and qb low and ib and q high, and its converters, which are DC coupled to the ring, hold the same state. The ring takes its phase from a rising edge of lop after lorst falls, so every element of an array starts on the same 4.8 GHz edge when lorst is released to all of them at once. Duty and quadrature are within 50 +- 1% and 90 +- 1 degrees 0.9 ns after the release at tt and 1.4 ns after it at the slow corners.

lorst must never fall between 180 and 85 ps before a rising edge of lop. Inside that window the retiming latch decides at a point that moves with the corner, so the ring may start on either of two lop edges. The window covers the decision point of every corner, measured in steps of 10.4 ps:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Decision point before the rising edge of lop
     - Start when lorst falls 0 to 85 ps before edge E
     - Start when lorst falls 180 to 208 ps before edge E
   * - tt
     - 115 to 126 ps
     - on E + 1
     - on E
   * - ss_cold
     - 147 to 157 ps
     - on E + 1
     - on E
   * - ss_hot
     - 147 to 157 ps
     - on E + 1
     - on E
   * - ff_hot
     - 94 to 105 ps
     - on E + 1
     - on E

At the ss corners a release from 157 to 178 ps before an edge starts one output period late in the same phase. The table was measured before the LO inputs got their own bias. The startup bench covers the window with the present divider. It releases lorst 50 ps before a rising edge, as every element bench does, and also 5 ps inside both ends of the window at every corner, and finds the ph0 edges unmoved.

Performance
-----------

The table gives every row of the specification at each corner under its name in the sign-off, as printed by the sign-off of this landing, and the trim code that the search kept. It is written by ``doc/results_table.py`` (``make results``) from the run's own table of values and match logs. Most rows come from transistors: the schematic of the divider, phase generator, mixer, buses and idle load, with estimated wire loads, and the eight slices as extracted from their layout. The model rows come from the real-number model (``model/beam_model.sv``) with its parameters from block runs at the same corner. The drawn slice alone is judged by its own configuration. The conditions of each bench are given under Verification in the README. Rows that are not met are listed with their cause in ``signoff/pending``.

.. results table: begin (written by doc/results_table.py from a sign-off run; do not edit)

Figures of run E, the sign-off of this landing in the CI script on a clean clone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
   * - function_tt
     - 80 to 100 deg
     - 89.162 deg
     -
     -
     -
     - transistors, extracted slices
   * - function
     - 80 to 100 deg
     - 89.162 deg
     - 90.945 deg
     - 89.755 deg
     - 90.318 deg
     - transistors, extracted slices
   * - startup
     - 20 ns or less
     - 3.761 ns
     - 4.353 ns
     - 4.366 ns
     - 3.664 ns
     - transistors, extracted slices
   * - s11
     - -8 dB or less
     - -10.74 dB
     - -10.32 dB
     - -10.59 dB
     - -10.35 dB
     - transistors, extracted slices
   * - phase_error
     - 3 deg or less
     - 0.676 deg
     - 1.126 deg
     - 1.031 deg
     - 1.065 deg
     - transistors, extracted slices
   * - phase_error_mismatch
     - 3 deg or less
     - 0.668 to 0.89 deg
     -
     -
     -
     - transistors, extracted slices
   * - amplitude_error
     - 0.5 dB or less
     - 0.055 dB
     - 0.054 dB
     - 0.057 dB
     - 0.056 dB
     - transistors, extracted slices
   * - conversion_gain
     - -9 dB or more
     - -6.122 dB
     - -8.277 dB
     - -8.348 dB
     - -6.143 dB
     - transistors, extracted slices
   * - model_phase_error
     - 3 deg or less
     - 0.634 deg
     - 0.943 deg
     - 1.087 deg
     - 0.964 deg
     - model
   * - model_amplitude_error
     - 0.5 dB or less
     - 0.055 dB
     - 0.05 dB
     - 0.05 dB
     - 0.058 dB
     - model
   * - model_agreement
     - 1.5 deg or less
     - 0.323 deg
     - 0.475 deg
     - 0.471 deg
     - 0.294 deg
     - model and transistors
   * - p1db
     - -3 dBm or more
     - 3.97 dBm
     - 6.24 dBm
     - 5.17 dBm
     - 3.3 dBm
     - model
   * - null_depth
     - 25 dB or more
     - 51.93 to 62.17 dB
     - 54.95 to 58.46 dB
     - 51.33 to 56.11 dB
     - 47.97 to 74.24 dB
     - model
   * - power
     - 40 mW or less
     - 55.20401 mW
     -
     -
     -
     - transistors, extracted slices
   * - noise_figure (stretch)
     - 20 dB or less
     - 6.53 dB
     - 5.293 dB
     - 6.94 dB
     - 7.606 dB
     - estimate from .noise and a transistor gain run
   * - logic_bench
     - 0 or less
     - 0.0
     -
     -
     -
     - logic
   * - logic_reset
     - 0 or less
     - 0.0
     -
     -
     -
     - logic
   * - flow_violations
     - 0 or less
     - 0.0
     -
     -
     -
     - logic
   * - flow_slack_slow
     - 0 ns or more
     - 0.6032 ns
     -
     -
     -
     - logic
   * - flow_slack_fast
     - 0 ns or more
     - 0.0978 ns
     -
     -
     -
     - logic
   * - trim code kept by the search
     - codes 1 to 6 wanted
     - 0
     - 7
     - 7
     - 0
     - transistors, extracted slices

.. results table: end

Run E is ``bash .ci/run`` (CI=true, empty HOME) on a clean clone of this landing, which runs ``signoff run signoff/beam.toml`` and ``signoff run signoff/slice.toml``. Run D is the same on commit ea41026 of the previous landing, whose circuits and benches are those of this one, and it printed the same figures. Figures that name run D below are therefore the same in run E.

Notes on the table:

- The trim search keeps code 0 at tt and ff_hot and 7 at ss_cold and ss_hot. S11 meets its row at each of them (-10.3 to -10.7 dB), but the search reaches the end of its range at every corner, so no code is left there to correct the MIM spread (``trim_range`` in ``signoff/pending``). The pin's conductance at code 4 spans 21.0 to 29.7 mS over the corners, mostly because the neighbouring phase lines cross near 40% of vdd and shunt the pin at the fast corners.
- S11 is read with the RF at exactly f_LO, where the trim search centres the conductance. Away from f_LO the C_BB of each path shunts the slices' resistance and the input turns capacitive, so the match narrows as the IF grows, and at f_LO/32, the top of the IF band, S11 fails -8 dB.
- The conversion gain is the differential I output over the voltage at the rf pin, behind the 150 fF of pad and ESD capacitance, plus 12.0 dB for four coherent elements. It is read at f_LO/64 on the weakest of the eight codes, at the trim code that the search keeps. Referred to the available power of the 50 ohm source (the incident wave, which a signal generator sets) the gain is lower, because the input reflects, and it fails -9 dB at ss_cold and ss_hot. The idle load is written from the extracted slice, and four live elements read 12.13 dB above one element with it at tt and 12.08 dB at ss_hot (``make idle-check``).
- The P1dB is the model's, with its compression fitted to a transistor sweep at a 300 MHz IF (README, Compression). In band the transistors compress at a lower input power than the model gives, so the model's P1dB is optimistic.
- The null depths are the model's, and the mismatch of each sample is drawn in the mixer and one slice only. With the mismatch of the whole element drawn on transistors (divider, phase generator, mixer and the eight slices), the null of two elements fails 25 dB at ss_hot in some draws, so the element does not meet the null row (``null_clock_draw`` in ``signoff/pending``).
- The drawn slice alone (``signoff run signoff/slice.toml`` of run D) reads 0.56, 1.41, 1.31 and 1.08 deg RMS at tt, ss_cold, ss_hot and ff_hot against its own row of 3.0 deg, and 0.62 to 1.57 deg at the nine crossed corners of the README (before the mixer was widened). The fixed part of each side is 29.6 to 30.3 fF, 1.35 to 1.64 units of the corner's own unit capacitor.
- Three mismatch seeds at ss_hot (``make mismatch-slow``) and the low-IF run (``make low-if``) are listed with their figures in the README. The 32-code and 30-seed runs there were made with the first drawn slice and have not been repeated.
- The noise figure is an estimate at the differential I output. The mixer and the slices of each path are held still in each phase for a .noise run, and the kT/C noise that slices a and b sample from each baseband node, twice per LO period, is added, referred to the output through the gains of one transistor run. The estimate leaves out the kT/C of the transfers onto the buses (the output and empty transfers and the charge sharing on the buses), which dominates, so the figure is a lower bound and does not show the stretch row met. It also leaves out the harmonic folding of source and switch noise, flicker noise and clock jitter. The 65 nm original names kT/C as its dominant noise and measured 18 dB.

The control logic has no corner of the element. Its testbench and reset test run in Icarus, and the flow times the routed block at the kit's slow and fast Liberty corners. These figures were printed by run E:

.. list-table::
   :header-rows: 1
   :widths: 50 15 20 15

   * - Row
     - Limit
     - Result
     - Met
   * - Logic testbench, failed checks (``logic_bench``)
     - 0
     - 0 of 3526
     - yes
   * - Reset test, unknown outputs (``logic_reset``)
     - 0
     - 0
     - yes
   * - Routed logic, detailed-route and antenna violations (``flow_violations``)
     - 0
     - 0
     - yes
   * - Routed logic, worst setup or hold slack at the slow corner, 5% derate (``flow_slack_slow``)
     - 0 ns or more
     - 0.603 ns (hold)
     - yes
   * - Routed logic, worst setup or hold slack at the fast corner, 5% derate (``flow_slack_fast``)
     - 0 ns or more
     - 0.098 ns (hold)
     - yes

Curves
~~~~~~

The plots below are written by ``doc/plot_datasheet.py`` (``make datasheet RUN=FOLDER``) from the bench logs of one run folder, and the model curves from the model and parameter files that the phase bench leaves there. The present plots come from run E, so their figures are those of the table above.

.. figure:: datasheet_codes.png

   Phase error against the ideal step of 11.25 degrees, and amplitude about the mean, of the eight codes of one quadrant at each corner (transistors, extracted slices).

.. figure:: datasheet_model.png

   Phase error and amplitude of the model's 32 codes at each corner, both about their mean (model, with its parameters from the same phase runs).

.. figure:: datasheet_trim.png

   Re(Y_in) at f_LO at the three codes that the trim search tried at each corner, with the threshold of each reading as a bar (transistors).

Slice layout
~~~~~~~~~~~~

.. figure:: beam_slice.png

   The drawn slice, rendered by ``doc/render_slice.py`` from the GDS that ``make layout`` writes (``make picture``, drawn layout at this landing).

The slice covers 16,796 um2 in sign-off (run D). Its 111 unit capacitors of about 20 fF (cap_cmim) sit in a common-centroid array of 11 by 11 cells inside a ring of dummies, and the switches form one row under the array. Every bank bit has its own sampling and emptying switch, so both sides of a code settle to the same fraction at every corner.

Changes from the 65 nm original
-------------------------------

The element follows the resistor-to-slice transformation of the 65 nm receiver of Soer, Klumperink, Nauta and van Vliet (ISSCC, "A 1.5-to-5.0GHz Input-Matched +2dBm P1dB All-Passive Switched-Capacitor Beamforming Receiver Front-End in 65nm CMOS"). These parts differ:

.. list-table::
   :header-rows: 1
   :widths: 14 20 30 36

   * - Part
     - 65 nm original
     - This element
     - Reason
   * - Process
     - 65 nm LP CMOS
     - SG13G2 lv NMOS at 1.2 V
     - It is the process of the target chip. R_on times W is about 655 ohm um at tt and 950 ohm um at ss_hot, so every switch and driver is larger.
   * - Band
     - 1.5 to 5.0 GHz
     - 2.4 GHz, with the LO at 4.8 GHz
     - One industrial band lets the mixer and slice be sized for one f_LO.
   * - Capacitors
     - 5-metal fringe capacitors
     - cap_cmim, one instance per unit of about 20 fF
     - Density and ratio matching in this kit.
   * - Input match
     - set by the capacitor values
     - 3-bit trim of the sampled capacitance on its own node, set by a search at test
     - The MIM capacitance spreads by +-10% and the switch resistance with process, and the trim node moves R_BB without moving alpha.
   * - Phase code
     - uniform steps of alpha
     - a code map from the characterised slice, eight of 32 bank codes per quadrant
     - Uniform alpha leaves 3 degrees RMS before any parasitic.
   * - Bank switches
     - one binary bank that serves both sides, with NMOS switches
     - every bank bit and each shared node sampled and emptied through its own switch scaled to its units, and the redistribution switch matched to the steering switches
     - The switches settle only partly in a phase of about 85 ps at ss_hot. A switch that one side shares and the other does not turns that into a phase error at the quadrant ends, while scaled switches turn it into a loss of gain alone.
   * - Offset capacitors
     - 1/16 offset capacitors
     - the fixed part of each side held at 1.5 units or less, node capacitance included
     - The switch junctions and wiring of the alpha nodes already make up the fixed part (29.6 fF, 1.48 units, per side at tt in the drawn slice, run D), so no offset capacitor is drawn.
   * - Divider reset
     - none described
     - lorst retimed on the LO input
     - Every element of an array must start on the same 4.8 GHz edge, or two LOs can run 180 degrees apart.

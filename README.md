# madrona-beam

madrona-beam is a hard IP macro on IHP SG13G2: one element of an all-passive switched-capacitor beamforming receiver at 2.4 GHz, with 32 phase steps of 11.25 degrees. The RF pin is matched by a 4-path 25% passive mixer whose baseband resistors are replaced by charge-redistribution slices. The slices weight each baseband path by an approximate sine and cosine, and their charge packets are averaged on four summing buses (I+, Q+, I-, Q-) that the other elements of the array share. No biased gm-stage sits ahead of the buses, so strong interferers reach the point where the beam cancels them without being compressed first.

```
 lo_p/lo_n 4.8 GHz        +-----------+  i,ib,q,qb   +-----------+  ph0..ph3 (25%, rail to rail)
 ---------------------->  | divider   | ------------> | phases    | ------------------------------+
 lorst -----------------> | CML /2 +  |   2.4 GHz     | AND gates |                               |
                          | CML->CMOS |               | + drivers |                               |
                          +-----------+               +-----------+                               |
                                                            | ph0..ph3                            |
 rf ----+----------------------------+                      v                                     v
        |   +-----------------+   bb0..bb3 (C_BB each)   +----------------+  16 charge packets  +----------+
        +-->| mixer, 4 paths  |------------------------->| 8 slices       |-------------------->| summing  |--> bbip bbin
            | ph_k on path k  |                          | 2 per path     |  routed by quadrant | buses    |--> bbqp bbqn
            +-----------------+                          +----------------+                     +----------+
                                                           ^ alpha[4:0]  ^ trim[2:0]
 clk rst_n phase[4:0] trim_in[2:0] trim_load  +-----------+|             |
 trim_start trim_cmp trim_valid  ------------> | beam_ctrl |+-------------+ quad[3:0]
                                  trim_done <- | SAR, map  |
                                               +-----------+
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is written for a user of the element. It gives the pins and their timing, the operation with the trim sequence and the divider reset, every row of the specification at each corner, the main curves and the changes from the 65 nm original.

## Results

<!-- results table: begin (written by doc/results_table.py from a sign-off run; do not edit) -->

Figures of run E, the sign-off of this landing in the CI script on a clean clone.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| function_tt | 80 to 100 deg | 89.162 deg |  |  |  | transistors, extracted slices |
| function | 80 to 100 deg | 89.162 deg | 90.945 deg | 89.755 deg | 90.318 deg | transistors, extracted slices |
| startup | 20 ns or less | 3.761 ns | 4.353 ns | 4.366 ns | 3.664 ns | transistors, extracted slices |
| s11 | -8 dB or less | -10.74 dB | -10.32 dB | -10.59 dB | -10.35 dB | transistors, extracted slices |
| phase_error | 3 deg or less | 0.676 deg | 1.126 deg | 1.031 deg | 1.065 deg | transistors, extracted slices |
| phase_error_mismatch | 3 deg or less | 0.668 to 0.89 deg |  |  |  | transistors, extracted slices |
| amplitude_error | 0.5 dB or less | 0.055 dB | 0.054 dB | 0.057 dB | 0.056 dB | transistors, extracted slices |
| conversion_gain | -9 dB or more | -6.122 dB | -8.277 dB | -8.348 dB | -6.143 dB | transistors, extracted slices |
| model_phase_error | 3 deg or less | 0.634 deg | 0.943 deg | 1.087 deg | 0.964 deg | model |
| model_amplitude_error | 0.5 dB or less | 0.055 dB | 0.05 dB | 0.05 dB | 0.058 dB | model |
| model_agreement | 1.5 deg or less | 0.323 deg | 0.475 deg | 0.471 deg | 0.294 deg | model and transistors |
| p1db | -3 dBm or more | 3.97 dBm | 6.24 dBm | 5.17 dBm | 3.3 dBm | model |
| null_depth | 25 dB or more | 51.93 to 62.17 dB | 54.95 to 58.46 dB | 51.33 to 56.11 dB | 47.97 to 74.24 dB | model |
| power | 40 mW or less | 55.20401 mW |  |  |  | transistors, extracted slices |
| noise_figure (stretch) | 20 dB or less | 6.53 dB | 5.293 dB | 6.94 dB | 7.606 dB | estimate from .noise and a transistor gain run |
| logic_bench | 0 or less | 0.0 |  |  |  | logic |
| logic_reset | 0 or less | 0.0 |  |  |  | logic |
| flow_violations | 0 or less | 0.0 |  |  |  | logic |
| flow_slack_slow | 0 ns or more | 0.6032 ns |  |  |  | logic |
| flow_slack_fast | 0 ns or more | 0.0978 ns |  |  |  | logic |
| trim code kept by the search | codes 1 to 6 wanted | 0 | 7 | 7 | 0 | transistors, extracted slices |

<!-- results table: end -->

The power row is not met (55.2 mW at tt against 40 mW). The trim search ends at code 7 at the slow corners and at code 0 at tt and ff_hot, and the planted thick-oxide mixer fault is not cleanly caught. These and the other open items are listed with their figures and reasons in `signoff/pending`, so the sign-off ends in SIGNOFF OPEN. The datasheet gives the same table with its notes. Run E took 115.8 minutes of wall time and 387.5 CPU minutes, over the budget of 150 (Cost).

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Magic, tclsh 8.6, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys (with read_slang) and KLayout, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make sim      # the element at tt: trim search, then the phase and amplitude of each code
make layout   # the drawn slice, extracted, with the fingers of each switch merged
make check    # the tests, the layout, then signoff run on every configuration in signoff/
make datasheet RUN=build/signoff/beam   # the datasheet's plots from a sign-off run folder
```

`make datasheet` installs matplotlib from PyPI into its own environment under `build/venv` the first time it runs.

`.ci/run` installs what is missing, runs with an empty HOME and calls `make check`.

## Clock path

The divider's converters are DC coupled to the CML ring, so while lorst is high they hold the state of the ring, and nothing is left to settle after the release. The LO inputs are biased through 1 kohm from a copy of the tail reference, which charges the coupling capacitors within about 1 ns of a supply ramp. The phase generator buffers each clock line in three stages and forms each 25% phase in a NAND placed directly ahead of the final inverter, so only the last two nodes of each path carry the narrow pulse. Both blocks are judged in their own benches, the divider into the phase generator's input inverter and the phase generator into the element's mixer, eight extracted slices and wiring. No locked row reads them, so `signoff run` leaves them out and `make blocks` runs them. The divider figures below are from `signoff sim` at this landing (schematic divider):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| i duty (50 +- 1%) | 50.1% | 50.5% | 49.9% | 49.7% |
| i to q (90 +- 1 deg) | 89.98 deg | 89.95 deg | 89.95 deg | 89.99 deg |
| settled after the release | 0.90 ns | 1.40 ns | 1.41 ns | 0.44 ns |
| divider power | 6.22 mW | 4.06 mW | 4.23 mW | 9.00 mW |

The phases bench drives the generator's three stages (clock buffers, NAND and final stages) from their own supplies through `beam_phases_stages`, which `beam_phases` ties to vdd, and prints the power of each. It also prints the crossing depth of neighbouring phases, the time above 0.4 V (where the mixer switch conducts with rf and bb near 0 V) and the time above 90% of vdd. The function bench prints the same figures for the element's own ph0 to ph3 over two LO periods from 6 ns. The figures below come from the schematic phase generator with the extracted slices and the 100 um mixer switches that preceded the present 150 um ones, the block from `signoff sim signoff/beam.toml phases --corner tt,ss_cold,ss_hot,ff_hot` and the element from `signoff sim signoff/beam.toml function --corner tt,ss_hot,ff_hot,ss_cold`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| block: phase width at half supply (80 ps or more) | 92.0 ps | 85.8 ps | 80.6 ps | 94.4 ps |
| block: gap between phases (3 ps or more) | 12.1 ps | 18.4 ps | 23.6 ps | 9.7 ps |
| block: phase peak (95% of vdd or more) | 103.3% | 93.4% | 88.4% | 103.1% |
| block: neighbouring phases cross at | 33.9% | 32.0% | 29.4% | 34.9% |
| block: time above 0.4 V | 104.8 ps | 99.4 ps | 95.7 ps | 107.8 ps |
| block: time above 90% of vdd | 48.9 ps | 21.9 ps | 0 ps | 59.9 ps |
| block: clock buffers, NAND, final stages | 15.7, 13.8, 18.4 mW | 12.2, 9.5, 12.8 mW | 12.0, 9.4, 12.2 mW | 20.6, 18.1, 23.7 mW |
| block: phase generator power | 47.8 mW | 34.6 mW | 33.6 mW | 62.4 mW |
| block: gate per phase line, from the charge of one edge | 1027 fF | 895 fF | 826 fF | 1055 fF |
| element: phase width at half supply | 97.8 ps | 96.7 ps | 95.8 ps | 97.6 ps |
| element: gap between phases | 6.4 ps | 7.4 ps | 8.2 ps | 6.5 ps |
| element: phase peak | 103.3% | 98.3% | 95.3% | 102.6% |
| element: neighbouring phases cross at | 40.9% | 42.6% | 43.2% | 39.7% |
| element: time above 0.4 V | 111.5 ps | 110.6 ps | 111.5 ps | 111.2 ps |
| element: time above 90% of vdd | 53.4 ps | 36.8 ps | 29.5 ps | 61.5 ps |
| element supply power | 54.4 mW | 39.7 mW | 39.2 mW | 71.7 mW |

The block bench drives the generator from 93 ps linear ramps at every corner. It reads a wider gap than the element at every corner and a lower peak at 1.08 V, so the element's own lines are the ones that count. The phases of neighbouring lines cross near 41% of vdd in the element, so two mixer switches conduct together for a few picoseconds at each handover, which adds about 2.4 mS of shunt conductance at the pin at tt (Design failures). The generator took about 48 mW of the element's 54.4 mW at tt with the 100 um mixer, the element takes 55.2 mW in run D, and the power row is not met. The budget of the line load and the structures tried against it are recorded in Design failures. The startup bench releases a second divider and phase generator on its own supply with the same lorst, as the other elements of an array would be, and checks that both start on the same LO edge (`array_skew_ps`).

## Slice layout

`layout/beam_slice.tcl` draws the slice in Magic from the kit's device generators, and `make layout` writes it to `build/layout/beam_slice.mag`, extracts it and merges the fingers of each switch (`tcl/merge_fingers.tcl`), because Magic writes every gate stripe as its own transistor and the element runs more than twice as long with them. Every coupling capacitance stays as extracted. Sizes and the unit map are variables at the top of the script, so a change of a switch in `spice/beam_slice.spice` is followed by a one-line edit.

![Drawn slice](doc/beam_slice.png)

The 111 unit capacitors sit in an array of 11 by 11 cells inside a ring of dummies, whose two plates are both on vss, and the ten spare cells are dummies too. Every net of the array is symmetric about the centre cell, and ca and cb are mirror images of each other. Each unit has its own track in the channel beside its column, and the capacitor nets run to the switches on 0.2 um tracks at 1.5 um pitch, with bank and trim nets alternating to keep the bank bits apart. The switches form one row under the array: alpha-side switches on the left, their mirror images on the right and the trim switches in the middle. Every bank bit has its own sampling and emptying switch, so each side of a code charges and empties to the same fraction of bb however far the phase lets it settle. na and nb stay on one metal1 bar under their own switches, because every micron of track adds to the fixed part of each side, which the slice bench reads as 29.6 fF (1.48 units) at tt. The slice covers 16,796 um2 in sign-off.

`signoff run signoff/slice.toml` judges the drawn slice alone: DRC, LVS, the extracted netlist and the RMS phase error of its own weights. Its bench (`benches/slice.tcl`) runs the extracted slice beside a 0 V twin, fed through 50 ohm onto a held capacitance, and clocks it as the element does: the divider runs from the element's LO sources, the phase generator drives the four phase lines, and each line carries the gates of the mixer switch and of the slices that are not simulated, with 60 fF of wire. The buses carry the summing wires, the idle load and 300 fF each, as in the element benches. It reads the eight bank codes of one quadrant from `benches/beam_codemap.inc`, each in the last of its four LO periods, takes each code's phase from the two sides at 90 degrees as the map does, and prints the fixed part of each side, the capacitance of na and nb with every switch open, in fF and in units of the corner's own unit capacitor.

Its eight code phases were compared once with the element's at ss_hot, each about its own mean (the slice and phase benches of run D, both on the extracted slice). The slice alone spans 76.8 degrees from code 0 to code 7 and the element 78.3 degrees, so the slice bench reads code 0 1.10 degrees inside the element's, with 0.53 degrees RMS over the eight codes, and they read 1.31 and 1.03 degrees RMS against the ideal steps. The slice bench therefore judges the slice's own weights, and the element's rows are judged by the element.

## Model

`model/beam_model.sv` is a real-number model of the element in SystemVerilog, which Icarus runs with `iverilog -g2012`. It computes one phasor per phase code at the IF of the phase row and prints the phase and magnitude of the differential I output for all 32 codes. The phase bench writes its parameter file at the end of every run, from a mixer run and a slice characterisation at the same corner and at the trim code that the search kept, so nothing is carried between benches or typed in.

The model follows the signal from the RF source to the buses:

1. Each path has the baseband resistance R_BB = 1/(2 f_LO C_s), where C_s is the capacitance that the slices sample at the bank code, and R_BB is in parallel with C_BB at f_IF.
2. Seen from the RF node, the four paths are 2 Z_BB/pi^2 in series with R_on, in parallel with the harmonic shunt of 4.3 (R_s + R_on). The RF node is the source amplitude divided between R_s = 50 ohm and this input impedance.
3. The baseband voltage of a path is 2 sqrt(2)/pi times the part of the RF node across 2 Z_BB/pi^2, times the Rapp factor 1/(1 + (A/A_sat)^2p)^(1/2p) of the RF node amplitude A.
4. The slice weights its path by v_cb/v_in on the 1-alpha side and v_ca/v_in on the alpha side, as characterised at the same corner with the input held and every bus at 0 V. Each code is read in the last of three periods, so the weights include the charge that the bank carries from one period to the next, as it stands with a held input. The buses are held at 0 V because in the element each bus carries the packets of four elements, so a 3/4 capacitor leaves o near the bus level, not near its own. With a capacitor of its own on each bus, the residue that z leaves on the 3/4 capacitors favoured the small side of a code and narrowed the model's quadrant.
5. The alpha side of a bus comes from the next path, 90 degrees ahead in the LO. Its slice samples that path a quarter of an LO period later than the 1-alpha side's slice samples its own, and also dumps it a quarter period later, so the delay cancels and the two sides meet at exactly 90 degrees at every IF, as in the code map.
6. The quadrant q turns both sides by 90 q degrees. Each bus averages the 16 packets of four elements in every period, of which this element gives two on each side, and the I- bus carries the inverted paths, so the differential I output is twice the I+ bus.

The parameter file (`beam_model_CORNER.txt` in the phase run's folder) holds one field per line, with lines that start with # as comments:

| Field | Unit | Source |
|---|---|---|
| f_lo_hz, f_if_hz | Hz | the phase bench |
| r_source_ohm | ohm | the 50 ohm source of the benches |
| r_on_ohm | ohm | mixer run: one switch on, 1 mA from rf into bb0 held at 0 V (operating point) |
| c_bb_f | F | mixer run: the bb node of a switch that is off, from its impedance at f_IF (AC) |
| trim_code | | the trim search of the run, at which the slice is characterised |
| input_v | V | the held input of the slice characterisation |
| rf_amplitude_v | V | the RF source amplitude of the phase sweep |
| rapp_smoothness, rapp_saturation_v | none, V | the Rapp fit of the compress bench; the phase bench writes 2 and 1000 V, which means no compression at its level |
| phase_codes COUNT CODE... | | optional: the phase codes that the model runs, the count first |
| bank CODE V_CA V_CB C_S | V, V, F | the slice characterisation (`benches/slice_char.tcl`) of each bank code with the buses at 0 V, with the 0 V twin subtracted |
| phase CODE BANK QUAD | | the map of the control logic, with the quadrant one-hot |

Without a phase_codes line the file must hold all 32 bank codes and all 32 phase codes, and the model prints every code. This is the phase bench's file. With the line, the model prints only the listed codes, and the file must hold a phase line for each of them and a bank line for exactly the bank codes that they use. A missing bank, a bank or phase line that no listed code needs, or a list that is shorter than its count stops the model with an error. The level sweep runs on phase code 0, so a list without code 0 cannot sweep. The null and compress benches write such files, and their slice characterisation runs only the bank codes that the file needs.

The phase bench prints three model figures. `model_rms_phase_err_deg` is the RMS over the 32 codes of the phase error about its mean, against steps of 11.25 degrees, and `model_rms_amp_err_db` is the RMS of the magnitude in dB about its mean. `model_agreement_deg` is the largest difference between the model and the transistors over phase codes 0 to 7, with both sets relative to their own mean. The model rows are judged in the nominal run of each corner, and mismatch samples leave the model out, because no row reads it there.

The model's rows at each corner are in the results table above. The phase bench's log (`command.log` of each corner's run folder) holds a table of the eight codes with the model's and the transistors' phase about their mean. In run D the model agrees within 0.29 to 0.48 degrees at every corner. Before, the model turned the alpha side back by the quarter-period delay between the paths and missed the row by 1.70 to 1.82 degrees at every corner, while the element keeps its two sides at 90 degrees at every IF (Design failures, "Quarter-period turn that the element does not have"). The model's phase error at 1 MHz, the low end of the IF band, is printed beside the one at f_LO/32 (`model_rms_phase_err_1mhz_deg`).

The mixer run and the slice characterisation add about 50 s of CPU to each phase run (47 and 49 s at tt and ss_cold), or about 3.5 CPU minutes over the four nominal phase runs of a sign-off. You can run the model on its own:

```
iverilog -g2012 -o build/beam_model.vvp model/beam_model.sv
vvp -n build/beam_model.vvp +params=build/model_tt/spec/phase/tt/beam_model_tt.txt
```

### Null depth

The null bench (`benches/null.tcl`) sums the outputs of two model elements as phasors. In a mismatch sample, the first element takes its parameter file from a mixer run and a slice characterisation with the header that signoff gives, which carries the sample's draw. The second element takes its file from the same two runs with a nominal header of the same corner, which the bench writes to `header_nominal.spice` in the run folder by loading the kit's nominal sections in place of the `_mismatch` ones. Both elements use the code map of the control logic and mid trim code 4, because the trim search needs element transients. The parameter files list phase codes 0 and 16 alone, so the slice is characterised only at their bank code (bank code 0 with the present map), in six LO periods instead of 99. Phase code 0 is 0 degrees and phase code 16 is 180 degrees. `null_depth_db` is 20 log10 of the sum with both elements at code 0 over the sum with one at code 0 and the other at code 16. Each element is turned to code 16 in turn, and the shallower null is printed.

The draw reaches the figure through the mixer switch and one slice, whose weights the model applies to all eight slices of the element. The clock path and the other seven slices carry no draw of their own in this bench. The quadrants of the model are exact copies, so the null comes from the difference between the two elements at code 0 alone. In the nominal run of a corner both elements are nominal and cancel to within the resolution of the model's output (about one part in a million), so the bench prints its ceiling of 120 dB and says so. The row reads only its samples, so sign-off never runs that case, but `signoff sim signoff/beam.toml null --samples 0` does.

The model's null depths of run D, 47.97 to 74.24 dB, are in the results table, and they describe that draw, not the element. With the mismatch of the whole element drawn on transistors (divider, phase generator, mixer and the eight slices, the sample trimmed by its own search), the null of two elements fails 25 dB at ss_hot in some draws, so the element does not meet the null row (`null_clock_draw` in `signoff/pending`). In the draws that fail, the sample's phase and gain at the same code are offset from a nominal element's by more than the 11.2% of vector error that 25 dB allows, and the model's draw has no term that makes such a common offset. No bench of the project draws the whole element's mismatch for the null.

### Compression

The element compresses as the RF node swings, and the model holds this as one Rapp factor of the RF node amplitude. The compress bench (`benches/compress.tcl`) fits that factor at every corner from one transistor sweep and prints the P1dB of the model with the fit:

1. One element transient steps the available power of the 50 ohm source through -6, 4, 7, 10, 13 and 16 dBm on phase code 0 at trim code 4, with the RF tone at f_LO + f_LO/8 (an IF of 300 MHz). The rig's RF source is held at zero and a current source of E/50 ohm drives the same node, which is the 50 ohm source with its EMF stepped.
2. Each level is read over one IF period, 3 ns after its step, and the first level from 7 ns. In a scratch run at ss_hot with a second window one IF period later, the two windows of a level read within 0.034 dB of each other, and within 0.074 dB with 2 ns of settling. With 1 ns of settling and the first read at 6 ns, the windows differed by up to 0.65 dB.
3. The gain is the differential I output over the source amplitude, so the change of the input impedance with level counts as compression.
4. A mixer run and a slice characterisation at the corner give the model's parameters, as in the phase bench, except that the characterisation runs only the bank code of phase code 0 and the parameter files list phase code 0 alone. The compression in dB is fitted against the RF node amplitude that the model itself gives at each level without compression, for the smoothness p and the saturation level A_sat with the least RMS error in dB (`tcl/compress.tcl`). That error is `fit_residual_db`. Because the fit uses the model's own node, the model follows the transistors' gain against the source level even where its input impedance differs from theirs.
5. The model sweeps the source from -30 to +20 dBm in steps of 0.05 dB (`+sweep`), once at the IF of the sweep (`model_sweep_p1db_dbm`) and once in band at f_LO/64, the IF of the gain row (`p1db_dbm`, which the row judges). `transistor_p1db_dbm` is interpolated between the six levels of the sweep.

The P1dB finder takes the gain at the lowest level as the small-signal gain and interpolates linearly to the first level at which the gain is 1 dB lower. The run leaves three parameter files in its folder: `beam_model_CORNER.txt` in band with the fit, `beam_model_CORNER_sweep.txt` at 300 MHz with the fit, and `beam_model_CORNER_linear.txt` without compression.

The figures below were printed by an earlier clean-clone sign-off, with the first drawn slice, and have not been rewritten for the ratio-exact slice; the P1dB of every corner in run D, 3.30 to 6.24 dBm in band, is in the results table. At ss_cold and ss_hot the gain rises by up to 0.10 dB between -6 and 10 dBm before it compresses, so the sweep there is monotonic only above 10 dBm. The gain is referred to the source amplitude:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at -6 dBm, 300 MHz IF (transistors) | -32.13 dB | -34.91 dB | -36.05 dB | -31.14 dB |
| compression at 4, 7, 10, 13, 16 dBm (transistors) | 0.33, 0.66, 1.59, 3.21, 4.97 dB | -0.05, -0.10, -0.03, 0.88, 2.23 dB | -0.02, -0.03, 0.29, 1.23, 2.37 dB | 0.37, 1.05, 2.30, 4.04, 5.82 dB |
| P1dB at 300 MHz IF, interpolated between levels (transistors) | 8.09 dBm | 13.27 dBm | 12.27 dBm | 6.80 dBm |
| Rapp smoothness p, saturation A_sat | 1.249, 0.693 V | 2.352, 0.884 V | 1.644, 0.973 V | 1.161, 0.663 V |
| fit residual, RMS | 0.095 dB | 0.120 dB | 0.112 dB | 0.149 dB |
| P1dB at 300 MHz IF (model) | 8.04 dBm | 13.75 dBm | 12.86 dBm | 6.43 dBm |
| P1dB in band, f_LO/64 (model, the row) | 3.15 dBm | 8.31 dBm | 7.42 dBm | 1.99 dBm |

The in-band P1dB lies about 5 dB below the figure at 300 MHz, because the baseband capacitors no longer shunt the paths in band, so the input impedance and with it the RF node are higher. This step rests on the fit holding the compression as a function of the RF node alone. In band the baseband nodes also swing more than at 300 MHz, which the fit cannot see, and the transistors compress in band at a lower input power than the model gives, so the model's P1dB is optimistic. The gain falls with level at every corner except ss_cold, where it reads 0.013 dB higher at 7 dBm than at 4 dBm. Both levels lie far below 1 dB of compression there.

The planted fault for this row draws the mixer switches as the thick-oxide device at the thin-oxide length, which takes 51 to 87 dB off the gain at the six levels of the sweep in run E. In the faults check of run D its copy gives no P1dB at tt and ff_hot, where the gain never drops by 1 dB and the bench reports an error, and -10.94 and -20.77 dBm at ss_cold and ss_hot, so the sign-off gets no clean pass-to-fail and the fault is a listed miss in `signoff/pending`. Three milder slips were run at tt first (`signoff sim` on a patched scratch copy, with an earlier slice whose 3/4 capacitors had 36 um switches), and each left the row met, because the row has 5 dB of margin at its worst corner:

| Slip in all four mixer switches | Transistor P1dB at 300 MHz | Model P1dB in band |
|---|---|---|
| none | 8.10 dBm | 3.20 dBm |
| w as the width of one finger (w=10u with ng=10, a tenth of the gate) | 1.37 dBm | 1.55 dBm |
| body tied to its own gate (ph_k) in place of vss | 7.53 dBm | 7.38 dBm |
| thick-oxide sg13_hv_nmos at its own minimum length of 0.45 um | 9.74 dBm | 8.47 dBm |

The one-finger slip ran before the fit moved to the model's own RF node, and its model figure was recomputed from its sweep and parameter files by a scratch script with the present fit. Its transistor figure is interpolated between -6 and 4 dBm, which is coarse, and the model's 2.70 dBm at 300 MHz is the closer figure.

## Verification

Every row of the specification is judged by `signoff run signoff/beam.toml` at tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C). The phase row with mismatch runs on three fixed seeds at tt, and the null row on three fixed seeds at every corner. The slice's own row and its DRC, LVS and extraction are judged by `signoff run signoff/slice.toml`. Each bench drives the element through 50 ohm sources with real edges: the LO as two 0.3 V sines at 4.8 GHz, the RF with 150 fF of pad and ESD capacitance at the pin, the static lines through 1 kohm. Each bus carries the idle load of three elements (`spice/beam_idle.spice`) and 300 fF for the next stage. The idle load stands for three elements held at bank code 0 with no signal, and its branches are written from the extracted slice by `tcl/gen_idle.tcl` (`make idle-load`, which `make layout` runs): each 3/4 capacitor with its node wiring and extracted switches, the bank side that it meets at r, and the summing wires of three elements. The idle switches' gates follow the element's own phase lines through ideal sources, so they see the element's edges and load neither its lines nor vdd. The RF tone is always above the LO. Every element run ramps the supply from zero in 0.5 ns with the static lines rising with it, which gives an operating point that converges at every corner, and releases lorst 50 ps before the rising edge of lop at 2.083 ns.

| Bench | Kind | What it runs | Prints |
|---|---|---|---|
| function | deck | 34.2 ns, codes 0 and 8 at trim 4, IF f_LO/32 | quad_step_deg, power_mw |
| startup | deck | 8 ns from a 1.5 ns supply ramp with lorst released 50 ps before the rising LO edge at 3.125 ns, and 7 ns each with the release 5 ps inside both ends of the allowed span | phases_ns, window_shift_ps, array_skew_ps (it fails if a release inside the span moves ph0, or if a second clock path released by the same lorst starts on another LO edge) |
| match | command | trim search through `rtl/beam_ctrl.sv` in Icarus, three S11 pairs, each run 9.4 ns, and a final pair only when the search keeps code 0, the one code that it has not read | trim_code, s11_db, g_ms, b_ms |
| phase | command | trim search, eight codes stepped in one 121.7 ns transient at f_LO/32 with 1 ns of settling each and the first code read from 8 ns, mixer run and slice characterisation at the searched trim, the model on all 32 codes, gain run of 34.7 ns at f_LO/64 on the weakest code, read from 8 ns (nominal runs only) | a table of the codes, rms_phase_err_deg, rms_amp_err_db, model_rms_phase_err_deg, model_rms_phase_err_1mhz_deg, model_rms_amp_err_db, model_agreement_deg, gain_db |
| null | command, mismatch samples at every corner | mixer run and slice characterisation of the bank code of phase codes 0 and 16 at trim code 4, with the sample's header and again with the nominal one, the model of each element at phase codes 0 and 16 | the phasors of both elements, null_depth_db |
| compress | command | six RF levels stepped in one 42.0 ns transient at f_LO/8, mixer run and slice characterisation of the bank code of phase code 0 at trim code 4, Rapp fit, the model's level sweep at f_LO/8 and in band | p1db_dbm, fit_residual_db, model_sweep_p1db_dbm, transistor_p1db_dbm, rapp_smoothness, rapp_saturation_v, the gain and compression at each level |
| noise | command | .noise of the mixer and both slices of bb_k held in each phase k, an .ac of one held slice, and a gain run of 18.3 ns, all at f_LO/32, phase code 0 and trim code 4 | nf_db (an estimate), nf_front_db, ktc_share, g_c_db, g_bb_db, c_sampled_ff, output_noise_nv_rthz |
| divider | deck | 6.5 ns of the divider alone with the full supply from the start, lorst released at 1 ns, each output loaded by the phase generator's input inverter and 10 fF | duty_i_pct, duty_q_pct, iq_deg, settle_ns, edge_ps, power_mw |
| phases | deck | the phase generator alone, 2.6 ns from 56 ps clock edges, loaded with the element's mixer, eight slices and wiring | width_min_ps, gap_min_ps, peak_min_pct, power_mw, gate_ff |
| logic | command, no corners | `benches/logic_tb.sv` and `benches/reset_tb.sv` around `rtl/beam_ctrl.sv` in Icarus | failures, unknown_outputs |
| flow | command, no corners | beam_ctrl through the stock OpenROAD flow of the ihp-sg13g2 platform | route_violations, slack_slow_ns, slack_fast_ns |
| slice | command (signoff/slice.toml) | the extracted slice and its 0 V twin clocked by the divider and phase generator, eight mapped codes of four LO periods each | rms_phase_err_deg, the phase of each code, fixed_na_ff, fixed_nb_ff, fixed_na_units, fixed_nb_units |

S11 is read at exactly f_LO with the baseband at DC, from the difference of two runs with the RF source at 0 and 180 degrees, which cancels the LO kickback, over one LO period from 9 ns, once the baseband has settled. The trim compare is 1 while Re(Y_in) lies below sqrt(Y0^2 + Im(Y_in)^2) of the same reading, with Y0 = 20 mS, and the search prints G, B and this threshold at every step. Phase and amplitude are single-bin DFTs of the differential I output over one IF period, taken relative to the mean over the eight codes of the same run. The trim search runs the control logic in Icarus (`benches/trim_tester.sv`), which answers each step many clocks late and holds the opposite level of trim_cmp between answers, so the trim code always comes from the transistors' compare.

The element rig runs ngspice at reltol 2e-3. The trim search, the phase sweep and the function deck cap the step at 5 ps. The gain runs of the phase and noise benches and the compress sweep cap it at 10 ps with trtol 10, and the startup deck at 20 ps with trtol 20, because their rows have the margin for it (Design failures, Looser time step for the CPU budget). With the first drawn slice the phase row at ss_hot passed by 0.04 degrees, and a rerun at reltol 1e-3 read 2.968 against 2.963 degrees.

The noise figure is an estimate, referred to the differential I output. For each phase k, `benches/noise.tcl` holds mixer path k on, the other paths off and both slices of bb_k in their sampling step, and runs .noise at bb_k at f_LO/32 with a noiseless source resistor. This gives the device noise density S_dev,k and the held gain H_k from the source EMF. The phases hold the network for equal times, so the front end contributes

    F_front = sum_k (S_dev,k + 4 k T0 R_s |H_k|^2) / sum_k 4 k T0 R_s |H_k|^2, with T0 = 290 K and R_s = 50 ohm.

Slices a and b each sample a path's baseband node once per LO period, half a period apart, so the kT/C noise of the capacitance C_s that a slice samples spreads over the first Nyquist band of 2 f_LO, with the density S_ktc = k T / (C_s f_LO) at the sampled node at the corner's temperature T. C_s is Im(Y)/(2 pi f) of one held slice from an .ac at f_LO/32. Both sidebands of the source reach a baseband node, so the source density there is S_src = 2 x 4 k T0 R_s G_bb^2, where G_bb is the mean gain from the source EMF to bb0 and bb2 in the gain run. The differential I output takes two paths, whose source noise adds like the signal and whose kT/C adds in power, so F_ktc = S_ktc / (2 S_src), and nf_db = 10 log10(F_front + F_ktc). The output noise density is sqrt((F_front + F_ktc) x 2 x 4 k T0 R_s) G_c, where G_c is the gain from the source EMF to the differential I output in the same run. The .noise decks include the cells without the rig, because the rig's KLU breaks .noise.

The estimate leaves out the kT/C of the transfers onto the buses (the output and empty transfers and the charge sharing on the buses), which dominates, so nf_db is a lower bound and does not show the stretch row met. It also leaves out the harmonic folding of source and switch noise, flicker noise and clock jitter. The datasheet gives nf_db at every corner from the sign-off, and each run folder's command.log holds the parts.

The logic testbench writes every phase code and checks the bank code and quadrant lines against those that its target phase of 5.625 + 11.25 n degrees asks for through the generated map, and checks that alpha and quad change on the same clock. The landing phase of each map entry is judged by the model in the phase bench (`model_rms_phase_err_deg` over the 32 codes), so this bench stops at the map. It runs the trim search from every start code that trim_load can write, against a compare that is 1 while the trim code lies below a threshold, for every threshold from 0 to 8. The answers come 16 to 55 clocks after the code moves, trim_cmp holds the opposite level between them, and trim_valid stays high for 4 to 15 clocks. The bench checks the end code, trim_done, and that only the bit under test moves while trim_valid is high. It also writes every trim code through trim_load, and repeats a search with a new phase code in every step, which must leave the trim lines exactly as they were. The reset test powers up with every input unknown and looks at every output in reset, before and after five clock edges, and ten edges after the release.

`benches/flow.tcl` runs beam_ctrl through the stock flow of OpenROAD-flow-scripts with the settings in `benches/flow/`, and everything it writes goes to `build/flow/`. The SDC sets the 50 MHz clock with 0.25 ns of uncertainty, 30% of the period for every input and output budget, and a 5% derate on early and late delays. The flow repairs both Liberty corners (CORNERS = slow fast) after the clock tree is built, with 0.1 ns of hold margin, and follows the platform's known traps: clusters of 8 sinks, tracks on the cells' grid and no decap cells in the fill. Route violations are the detailed-route and antenna counts of the route step's metrics. The slack of each corner is the worst setup or hold path of a report that the flow writes for that corner alone after its final report, because the stock report gives only the worse of the two corners.

The measurements in `tcl/measure.tcl`, the code map in `tcl/codemap.tcl`, the finger merge in `tcl/merge_fingers.tcl`, the model with its parameter file, the nominal header and the null reading (`tcl/model.tcl`) the readers of the logic and flow reports in `tcl/reports.tcl` and the log readers of the datasheet's plots (`doc/plot_datasheet.py`) have their own tests (`make test`), with known inputs, both orders of unequal values and broken inputs. The Rapp fit, the P1dB finder and the model's level sweep (`tcl/compress.tcl`) are tested by `tests/test_compress.tcl`. The steps of the noise estimate (`tcl/noise.tcl`), from the .noise reader to the output density, are tested by `tests/test_noise.tcl`. Four planted faults are applied by sign-off to a copy: `tests/faults/swapped_iq.patch` exchanges i and q at the phase generator and must fail the function row, `tests/faults/mixer_thick_oxide.patch` draws the four mixer switches as the thick-oxide sg13_hv_nmos at the thin-oxide length and must fail the P1dB row, `tests/faults/slice_unit_wrong_bit.patch` gives one unit of bank bit 4 to trim bit 2 in the layout script and must fail LVS, and `tests/faults/trim_wrong_level.patch` makes the trim search clear the bit under test on a compare of 1 and must fail the logic bench row.

### Cost

Run E, `bash .ci/run` (CI=true, empty HOME) on a clean clone of this landing with nothing else running, took 115.8 minutes of wall time and 387.5 CPU minutes (386.1 user and 1.4 system, `time`) on 8 cores, with `make check` running at most four benches at a time, far over the 150 CPU minutes that a 2-core CI machine allows (`cpu_budget` in `signoff/pending`). Run D, the same on commit ea41026 of the previous landing, whose circuits and benches are those of this one, took 28.7 minutes and 97.1 CPU minutes (96.8 user and 0.3 system) on the machine of that session, and both printed the same figures. In run E each of the eight decks of the match run at tt took 94 to 106 s of wall time, one after another in its folder, while a whole match run of six to eight such decks took 108 to 177 s in run D, so ngspice ran about four times slower. Run C, the same on the commit before the mixer was widened, took 34.7 minutes and 118.3 CPU minutes, and an earlier landing (run A) 52.9 minutes and 167.2 CPU minutes. The looser steps below were estimated to save 19.1 CPU minutes at run A's speed; the rest of the difference is the speed of the machine, which moves the CPU minutes of `make check` by more than any change of the benches (Design failures, "CPU time that moved with the machine"). In run D each nominal phase run took 481 to 619 s, each mismatch sample 423 to 454 s, a match run 108 to 177 s and a compress run up to 90 s of wall time, one ngspice at a time in each run folder, and in run E 1882 to 2315 s, 1740 to 1793 s, 524 to 824 s and up to 373 s.

The phase bench is the longest, with a trim search, the eight-code sweep, the gain run, a slice characterisation and the model in each nominal run, and a trim search and sweep in each of its three mismatch samples.

The null and compress benches characterise only bank code 0, the bank of the phase codes that they read, in six LO periods instead of the 99 of all 32 codes. The characterisation of bank code 0 is the same in both decks: all eight of its measurements in `model_slice.log` printed identically at tt and ss_hot, so the largest relative difference of v_ca, v_cb, C_s, phase and amplitude is 0. The short deck took 3.0 and 2.8 s of ngspice time at tt and ss_hot, against 45.5 and 41.9 s for all 32 codes. The table below gives the CPU (user plus system, `time`) of one command before and after the change, at tt, with the extracted slice, on 8 cores shared with two other sessions. The figures printed by each pair are identical.

| Command | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/beam.toml null --corner tt --samples 2 -j 2` | null_depth_db 48.98 and 52.62 dB (model, with a schematic mixer and the extracted slice) | 170.2 s (81.8 and 85.8 s per run) | 18.8 s (7.6 and 8.5 s per run) |
| `signoff sim signoff/beam.toml compress --corner tt -j 1` | p1db_dbm 3.15 dBm (model fitted to the element's transistors, extracted slices) | 222.7 s | 180.5 s |

Over a sign-off, with twelve null runs and eight compress runs (four corners and the thick-oxide fault), this saves about 20 CPU minutes at the speed of these runs.

Since run A, the runs whose rows have the margin take a looser time step, the compress levels settle for 3 ns instead of 4 ns, the noise estimate is made at f_LO/32 and the startup deck stops its early and late releases at 7 ns. The table gives the CPU (user plus system) of whole benches run before and after the change on the same loaded machine, side by side or minutes apart (`signoff sim signoff/beam.toml BENCH --corner C -j 1`, extracted slices), and for the gain run at ss_hot the run time of its deck, with the row that each one moves most. Design failures (Looser time step for the CPU budget) gives every run. From these ratios, `make check` should take about 148.1 CPU minutes at run A's speed, inside the budget of 150 by less than a tenth of it. The trim searches and the eight-code sweeps keep the 5 ps step and hold most of the rest.

| Bench and corner | CPU before | CPU after | Row, before and after |
|---|---|---|---|
| phase, tt (coarse gain run) | 763 s | 742 s | conversion_gain -6.215 and -6.147 dB |
| phase gain run alone, ss_hot | 129 s | 75 s | conversion_gain -8.485 and -8.462 dB |
| compress, ff_hot | 179 s | 142 s | p1db 3.44 and 3.44 dBm |
| compress, tt | 176 s | 128 s | p1db 4.01 and 3.97 dBm |
| compress, ss_hot | 147 s | 82 s | p1db 5.63 and 5.77 dBm |
| noise, ff_hot | 141 s | 64 s | noise_figure 7.244 and 7.522 dB |
| noise, ss_hot | 93 s | 39 s | noise_figure 6.647 and 7.142 dB |
| startup, ss_hot | 100 s | 44 s | startup 4.350 and 4.364 ns |
| startup, ss_cold | 82 s | 38 s | startup 4.342 and 4.352 ns |
| startup, ff_hot | 122 s | 57 s | startup 3.657 and 3.664 ns |

### Recorded runs

These runs are too long for sign-off and are started by make targets from `benches/records.toml`, which includes `signoff/beam.toml`. `make compress` is the exception: it runs the compress bench of the sign-off at every corner.

| Target | What it runs | Result |
|---|---|---|
| make idle-check | four live elements on shared buses against one element with the idle load, at tt and ss_hot, code 0, trim 4, f_LO/64, read in two windows from 9 and 11 ns | with the 150 um mixer: 12.13 dB at tt (3.702 mV against 0.916 mV) and 12.08 dB at ss_hot (3.651 mV against 0.909 mV), inside 12.0 +- 0.2 dB, windows from 9 and 11 ns within 0.01 dB (`signoff sim benches/records.toml idle_check --corner tt,ss_hot -j 2`, transistors with the extracted slices and the idle load written from them, 16.4 CPU minutes); with the 100 um mixer 12.14 and 12.08 dB; the idle load before it was written from the extracted slice read 11.46 and 11.30 dB (Design failures, "Idle load against extracted slices"); not rerun with schematic slices |
| make mismatch-slow | the phase bench at ss_hot on three mismatch seeds | 2.83, 1.40 and 0.88 deg RMS (1.03 deg without mismatch), amplitude 0.345, 0.216 and 0.084 dB, trim code 7 in each (`signoff sim signoff/beam.toml phase --corner ss_hot --samples 3 -j 4`, extracted slices, generated idle load, 150 um mixer, map chosen without the quarter-period turn); the first seed keeps only 0.17 deg to the 3.0 deg limit, less than a tenth of it, and its amplitude falls by about 1 dB from code 0 to code 6, so the two paths that meet on a bus differ in gain in that draw; with the 100 um mixer the same seeds read 2.70, 1.35 and 0.85 deg, and with the earlier map 3.23, 2.13 and 1.61 deg |
| make codemap-char | the extracted slice at all four corners, all 32 bank codes, then the code map | end phases 5.64 and 83.97 deg at tt, 5.60 and 83.96 at ss_cold, 6.18 and 83.52 at ss_hot, 6.06 and 83.57 at ff_hot; map error 1.47 deg RMS at the worst corner and IF with the quarter-period turn that the generator then assumed, 1.28 deg from the same characterisations without it (`make codemap`); 4.4 CPU minutes |
| make compress | the compress bench of the sign-off at every corner, two at a time | not rerun with the ratio-exact slice; with the first drawn slice: P1dB in band (model) 3.20, 7.55, 6.46 and 2.17 dBm at tt, ss_cold, ss_hot and ff_hot, fit residual 0.086 to 0.146 dB RMS, 3.8 to 5.1 CPU minutes per corner |
| make mismatch-30 | the phase bench at tt on 30 mismatch seeds | not rerun with the ratio-exact slice; with the first drawn slice: 1.955 to 2.940 deg RMS (mean 2.261, standard deviation 0.220, worst at seed 12), amplitude 0.046 to 0.138 dB, trim code 0 in every sample, so every seed is within 3.0 deg; 62 minutes on 8 cores and 367 CPU minutes, with the 32-code run on the same machine |
| make codes-32 | all 32 phase codes on transistors, one quadrant per transient, at every corner, and the model on the same parameters | not rerun with the ratio-exact slice; with the first drawn slice: RMS error about the mean 2.06, 2.27, 2.87 and 2.35 deg at tt, ss_cold, ss_hot and ff_hot, worst code 4.12, 4.98, 6.63 and 5.39 deg, amplitude 0.076, 0.122, 0.201 and 0.056 dB, quadrant steps 87.5 to 92.5 deg; model against transistors over the 32 codes 1.49, 2.33, 1.32 and 0.67 deg; 67 minutes and 140 CPU minutes |
| make crossed | the divider, phases and function benches at the nine crossed corners below, from `benches/crossed.toml` | not rerun with the ratio-exact slice; with the first drawn slice: every block figure met, gap 3.8 ps or more; 29 CPU minutes on 3 cores; it ends in an error because `signoff sim` holds the power row at every corner |
| make crossed-slice | the slice bench at the same corners, from `benches/crossed_slice.toml` | 0.62 to 1.57 deg RMS, the largest at ff_cold; fixed part 1.35 to 1.67 units of each corner's unit capacitor (`signoff sim benches/crossed_slice.toml slice` at the nine corners, extracted slice, map chosen without the quarter-period turn); 28.6 CPU minutes, two at a time |
| make low-if | codes 0 and 7 on transistors at tt and ss_hot with the RF at f_LO in four phases (the limit of a low IF), against the model at 1 MHz | quadrant span 79.07 deg at tt and 78.39 deg at ss_hot, model 78.59 and 78.44 deg (78.75 deg ideal); 10 CPU minutes |

In the 32-code run the bench stopped at its last step, the comparison with the model, because the 32 codes go round the whole circle and have no mean direction. The comparison was then made by the bench's corrected procedure (`measure::largest_difference_about_mean`) on the model parameter files and transistor codes that the run had written, and the bench now uses it. The runs of both targets began before element::run wrote its logs to files, so the quadrants at tt and ss_cold ran one after another; the decks and figures are the same either way.

#### Crossed corners

The locked corners move process, supply, temperature and passives together. The crossed corners combine them in the other ways that the specification's ranges allow, and each block's shortest bench runs there once, outside CI. `benches/crossed.toml` includes `signoff/beam.toml`, `benches/crossed_slice.toml` includes `signoff/slice.toml`, and both add the same corners. They are kept out of signoff/ because CI runs every configuration there.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_hot_lv | ff | 1.08 V | 105 C | bcs |
| ff_hot_lv_wcs | ff | 1.08 V | 105 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| sf_cold | sf | 1.08 V | -40 C | typ |
| fs_cold | fs | 1.08 V | -40 C | typ |
| sf_cold_hv | sf | 1.32 V | -40 C | typ |
| fs_hot_lv | fs | 1.08 V | 105 C | wcs |

The last two were added after the first seven had run. The gap between phases was smallest at ff_cold and shrank again with the fast PMOS of sf_cold, so sf at the high supply and cold is where it is thinnest. The phase peak is lowest with a slow PMOS at the hot end of the low supply, and fs also gives the narrowest phases, hence fs_hot_lv. The block figures below were printed by `make crossed` with the first drawn slice, while the idle load still ran its own clock path, and have not been rerun. The last row was printed by `make crossed-slice` with the ratio-exact slice:

| Figure | ss_cold_bcs | ss_hot_bcs | ff_hot_lv | ff_hot_lv_wcs | ff_cold | sf_cold | fs_cold | sf_cold_hv | fs_hot_lv |
|---|---|---|---|---|---|---|---|---|---|
| i or q duty, further from 50% (50 +- 1%) | 50.7% | 50.1% | 49.8% | 49.7% | 49.9% | 50.3% | 50.3% | 50.1% | 49.7% |
| i to q (90 +- 1 deg) | 89.97 deg | 89.97 deg | 89.98 deg | 89.97 deg | 89.99 deg | 89.97 deg | 89.97 deg | 89.98 deg | 89.96 deg |
| settled after the release (2 ns or less) | 0.97 ns | 0.97 ns | 0.90 ns | 0.92 ns | 0.84 ns | 0.94 ns | 0.94 ns | 0.87 ns | 0.95 ns |
| divider power | 4.28 mW | 4.45 mW | 5.37 mW | 5.09 mW | 8.83 mW | 4.49 mW | 4.64 mW | 7.86 mW | 4.72 mW |
| phase width at half supply (80 ps or more) | 90.5 ps | 86.0 ps | 91.4 ps | 91.3 ps | 97.9 ps | 94.8 ps | 88.8 ps | 100.4 ps | 84.1 ps |
| gap between phases (3 ps or more) | 13.7 ps | 18.2 ps | 12.7 ps | 12.9 ps | 6.3 ps | 9.4 ps | 15.3 ps | 3.8 ps | 20.1 ps |
| phase peak (95% of vdd or more) | 100.3% | 95.7% | 103.3% | 103.2% | 104.8% | 105.9% | 102.7% | 105.6% | 98.3% |
| neighbouring phases cross at | 35% | 31% | 33% | 32% | 37% | 37% | 30% | 42% | 28% |
| phase generator power | 33.4 mW | 32.5 mW | 37.7 mW | 37.9 mW | 58.1 mW | 35.8 mW | 35.6 mW | 55.8 mW | 35.1 mW |
| quadrant step, codes 0 to 8 (80 to 100 deg) | 90.3 deg | 89.8 deg | 88.8 deg | 88.2 deg | 90.5 deg | 89.1 deg | 88.4 deg | 89.7 deg | 89.2 deg |
| element supply power | 38.3 mW | 37.9 mW | 43.4 mW | 43.3 mW | 67.2 mW | 40.5 mW | 40.9 mW | 63.9 mW | 40.7 mW |
| idle load ph0 against the element's | -3.0 ps | -3.3 ps | -2.0 ps | -2.0 ps | -1.2 ps | -2.5 ps | -2.6 ps | -1.5 ps | -2.7 ps |
| drawn slice alone, RMS phase error (3.0 deg or less) | 1.56 deg | 1.69 deg | 1.39 deg | 1.30 deg | 1.41 deg | 1.39 deg | 1.29 deg | 1.13 deg | 1.43 deg |

The first run of these corners missed two figures. At sf_cold_hv the phases were 1.1 ps apart and crossed at 48% of vdd. The end of a phase passes the clock buffer through xn1, xp2 and xn3 of `beam_phases_buffer`, and the start of the next phase through xp1, xn2 and xp3, so with slow NMOS and fast PMOS the ending clock line reached the NAND 13.7 ps after the starting one, and the NAND and the final stage won back only 14.9 ps at the high supply. xn3 now has 81 um instead of 60 um and xp2 36 um instead of 40 um, and the gap there is 3.8 ps. The first drawn slice read 3.77 deg at ss_hot_bcs, as it missed at ss_hot, because the side that carried the bank settled less than the side with the fixed part alone; the ratio-exact slice reads 1.69 deg there.

The phases bench was run again at sf_cold_hv, ff_cold and fs_hot_lv with the present slices (`signoff sim benches/crossed.toml phases --corner sf_cold_hv,ff_cold,fs_hot_lv`, schematic phase generator with the extracted slices). The gap is 4.9, 7.6 and 24.4 ps, the peak 105.1%, 104.4% and 93.5% of vdd, neighbouring phases cross at 41.5%, 36.7% and 26.2% of vdd, and the generator takes 59.2, 61.6 and 36.5 mW. The peak at fs_hot_lv, like the 88.4% at ss_hot, misses 95% in the block bench, which reads a lower peak than the element at 1.08 V. The element's own lines at the same corners (`signoff sim benches/crossed.toml function --corner fs_hot_lv,sf_cold_hv,ff_cold`) are 3.1, 4.9 and 11.8 ps apart at sf_cold_hv, ff_cold and fs_hot_lv, peak at 104.4%, 103.9% and 97.6% of vdd and cross at 45.2%, 40.9% and 37.5% of vdd, for an element supply power of 67.3, 70.7 and 42.3 mW.

Power is only limited at tt, but `signoff sim` judges the power row at every corner that it is given, so `make crossed` prints it as missed and exits with an error. At ss_cold_bcs, sf_cold and sf_cold_hv the operating point fails in the function bench, whose supply starts at zero, and in the phases bench, whose supply starts at 70%, and ngspice falls back to a transient start. Those figures are kept, because the divider of the element is held in reset through the start, the phases bench is driven from sources, and every figure is read several periods later.

One run of each bench at ss_cold_bcs, with the start of `signoff sim` included, took 16 s of CPU for the divider, 41 s for the phases, 168 s for the function and 37 s for the slice.

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the element |
| rtl/ | control logic, the generated code map, its generator and the slice characterisation at four corners |
| benches/ | ngspice decks, Tcl command benches, the testbenches of the control logic, the settings of its OpenROAD flow (`benches/flow/`), the recorded runs (`benches/records.toml`) and the crossed corners (`benches/crossed.toml`, `benches/crossed_slice.toml`) |
| tcl/ | measurements, element runs, the noise estimate, the code map, the finger merge, the model's parameter file and the readers of the logic and flow reports |
| model/ | the real-number model of the element |
| layout/ | the Magic script of the drawn slice and the configuration of its extraction |
| tests/ | tests of the measurements, the code map, the finger merge, the model, the report readers and the datasheet's plots, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their script, design review, design failures and the picture of the slice with its script |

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

## Results

All figures below come from the schematic (transistors of the kit, estimated wire loads, no layout) in `signoff run signoff/beam.toml` at this landing, except where a line says model. Rows not met are listed with their cause in `signoff/pending`.

| Row | Limit | tt | Worst corner | Met |
|---|---|---|---|---|
| Quadrant step, codes 0 to 8 (function_tt, function) | 80 to 100 deg | 89.7 deg | 159.0 deg at ss_cold | at tt, ss_hot and ff_hot |
| Start-up to four ordered phases | 20 ns or less | 8.4 ns | no 25% phases at ss_hot | at tt, ss_cold and ff_hot |
| S11 at 2.4 GHz after trim | -8 dB or less | -10.9 dB (trim code 3) | -5.4 dB at ss_hot (code 7) | at tt, ss_cold and ff_hot |
| RMS phase error, eight codes | 3.0 deg or less | 1.09 deg | 10.9 deg at ss_hot | at tt and ff_hot |
| RMS phase error with mismatch, three seeds at tt | 3.0 deg or less | 0.94 to 2.13 deg | | yes |
| RMS amplitude error | 0.5 dB or less | 0.07 dB | 0.68 dB at ss_hot | at tt, ss_cold and ff_hot |
| Conversion gain, coherent | -9 dB or more | -8.6 dB | -17.0 dB at ss_hot | at tt and ff_hot |
| Supply power | 40 mW or less at tt | 102.2 mW | | no |
| Noise figure (stretch, estimate from .noise) | 20 dB or less | 1.7 dB | 1.9 dB at ss_hot | see below |
| Model rows, P1dB, null depth | | | | the model is not built yet |

The phase generator takes about 99 mW of the power at this landing, the divider 3.9 mW. Its redesign is judged in its own block bench, `benches/phases.sp`, which drives it with 56 ps edges through 50 ohm and loads it with the element's mixer and eight slices. Each phase line there carries 516 um of clocked gate, 0.75 pF at tt from the charge of one edge, plus 60 fF of wire.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, tclsh 8.6 and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make sim      # the element at tt: trim search, then the phase and amplitude of each code
make check    # the measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing, runs with an empty HOME and calls `make check`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | RF input, matched to 50 ohm after trim |
| lop, lon | in | differential LO at 2 f_LO (4.8 GHz), AC coupled inside the divider, 3.0 to 6.0 GHz |
| lorst | in | divider reset, active high, retimed on the LO input inside the divider; it must not fall between 180 and 85 ps before a rising edge of lop |
| a4..a0, ab4..ab0 | in | bank code and its complement, static |
| t2..t0, tb2..tb0 | in | trim code and its complement, static |
| quad3..quad0 | in | quadrant, one-hot, static |
| bbip, bbin, bbqp, bbqn | inout | summing buses I+, I-, Q+, Q-, shared with the other elements |
| vdd, vss | supply | 1.08 to 1.32 V |

The static lines come from `rtl/beam_ctrl.sv` on a 50 MHz control clock:

| Port | Direction | Function |
|---|---|---|
| phase[4:0] | in | phase code; phase[4:3] selects the quadrant, phase[2:0] one of eight bank codes through the code map |
| trim_in[2:0], trim_load | in | writes the trim shadow register directly |
| trim_start | in | starts the 3-step trim search from the MSB |
| trim_cmp | in | tester compare, 1 when Re(Z_in) at f_LO is above 50 ohm |
| trim_valid | in | trim_cmp is read on the rising edge of trim_valid, which must fall before the next step |
| trim_done | out | the search has ended and the shadow register holds its code |
| alpha[4:0], alpha_n[4:0], quad[3:0], trim[2:0], trim_n[2:0] | out | static switch lines |

## Operation

Each 25% phase lasts 104.2 ps. Path k of the mixer is on during ph_k and leaves bb_k held on C_BB. Slice a of path k samples bb_k at ph(k+1), redistributes at ph(k+2), dumps onto the buses at ph(k+3) and is emptied at ph(k); slice b runs half a period later. For quadrant q the 1-alpha side of path k goes to bus (k - q) mod 4 and the alpha side to bus (k - q - 1) mod 4, in the order I+, Q+, I-, Q-.

The sampled capacitance sets the baseband resistance R_BB = 1/(2 f_LO C_s), and with it the input match. A trim search adjusts C_s at test. The tester sets trim_start, then for each of three steps measures Re(Z_in) at exactly f_LO, drives trim_cmp, raises trim_valid and drops it again. The search keeps a bit when the compare is 1. The phase code is mapped to a bank code by `rtl/beam_codemap.svh`, which `rtl/gen_codemap.tcl` generates from the extracted slice characterised at all four corners (`rtl/slice_char_*.csv`), choosing the eight codes with the least RMS error at the worst corner. `make codemap-char` characterises the slice again and regenerates the map, and `make codemap` regenerates it from the committed tables.

The divider splits the 4.8 GHz input into i, ib, q and qb at 2.4 GHz. Its converters are DC coupled to the ring, so while lorst is high they hold the state of the ring (i and qb low, ib and q high), and duty and quadrature are within 50 +- 1% and 90 +- 1 degrees 0.9 ns after the release at tt and 1.4 ns after it at the slow corners, with nothing left to settle. The ring takes its phase from a rising edge of lop, and you must not let lorst fall between 180 and 85 ps before a rising edge of lop. The span covers the decision point of every corner, measured in steps of 10.4 ps, and at the ss corners the releases from 157 to 178 ps before an edge, which start one output period late in the same phase:

| Corner | Decision point before the rising edge of lop | Start when lorst falls 0 to 85 ps before edge E | Start when lorst falls 180 to 208 ps before edge E |
|---|---|---|---|
| tt | 115 to 126 ps | on E + 1 | on E |
| ss_cold | 147 to 157 ps | on E + 1 | on E |
| ss_hot | 147 to 157 ps | on E + 1 | on E |
| ff_hot | 94 to 105 ps | on E + 1 | on E |

Every element bench releases lorst 50 ps before a rising edge, so the ring starts on the next edge but one.

## Changes from the 65 nm original

The element follows the resistor-to-slice transformation of the 65 nm receiver of Soer, Klumperink, Nauta and van Vliet (ISSCC, "A 1.5-to-5.0GHz Input-Matched +2dBm P1dB All-Passive Switched-Capacitor Beamforming Receiver Front-End in 65nm CMOS"). These parts differ, and why:

| Part | 65 nm original | This element | Reason |
|---|---|---|---|
| Process | 65 nm LP CMOS | SG13G2 lv NMOS at 1.2 V | the target chip's process; R_on times W is about 655 ohm um at tt and 950 at ss_hot, so every switch and driver is larger |
| Band | 1.5 to 5.0 GHz | 2.4 GHz, divider working from 3.0 to 6.0 GHz input | one industrial band, which lets the mixer and slice be sized for one f_LO |
| Capacitors | 5-metal fringe capacitors | cap_cmim, one instance per unit of about 20 fF | density and ratio matching in this kit |
| Input match | set by the capacitor values | 3-bit trim of the sampled capacitance on its own node, set by a search at test | the MIM capacitance spreads by +-10% and the switch resistance with process, and the trim node moves R_BB without moving alpha |
| Phase code | uniform steps of alpha | a code map from the characterised slice, eight of 32 bank codes per quadrant | uniform alpha leaves 3 degrees RMS before any parasitic |
| Offset capacitors | 1/16 offset capacitors | the fixed part of each side held near 2 units, node capacitance included | the switch junctions on the alpha nodes already fill the 2 units, and the drawn slice reaches 47.5 fF (2.4 units) per side at tt, so no offset capacitor is drawn |
| Divider reset | none described | lorst retimed on the LO input | every element of an array must start on the same 4.8 GHz edge, or two LOs can run 180 degrees apart |

## Slice layout

`layout/beam_slice.tcl` draws the slice in Magic from the kit's device generators, and `make layout` writes it to `build/layout/beam_slice.mag`. Its sizes and the unit map are variables at the top of the script, so a change of a switch in `spice/beam_slice.spice` is followed by a one-line edit.

![Drawn slice](doc/beam_slice.png)

The 99 unit capacitors sit in an array of 9 by 11 cells inside a ring of dummies, whose two plates are both on vss. Every net of the array is symmetric about the centre cell, and ca and cb are mirror images of each other. Each unit has its own track in the channel beside its column, and the capacitor nets run to the switches on 0.2 um tracks at 1.5 um pitch, with bank and trim nets alternating to keep the bank bits apart. The switches form one row under the array: alpha-side switches on the left, their mirror images on the right and the trim switches in the middle. na and nb stay on one metal1 bar under their own switches, because every micron of track adds to the fixed part.

`signoff run signoff/slice.toml` judges the drawn slice alone: DRC, LVS, the extracted netlist and the RMS phase error of its own weights. Its bench (`benches/slice.tcl`) runs the extracted slice beside a 0 V twin, fed through 50 ohm onto a held capacitance, and clocks s, r, o and z through copies of `beam_phases_final`, each line loaded with 516 um of switch gate and 60 fF of wire. The eight bank codes of one quadrant come from `benches/beam_codemap.inc`, three periods each in one transient of 11.3 ns. The bench also prints the fixed part of each side, the capacitance of na and nb with every switch open, from a small-signal run at 1 GHz.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RMS phase error (3.0 deg or less) | 2.01 deg | 2.74 deg | 3.59 deg | 2.32 deg |
| Phase of code 0 | 8.4 deg | 10.1 deg | 11.4 deg | 8.8 deg |
| Fixed part of each side | 47.5 fF | 47.7 fF | 48.5 fF | 47.5 fF |

The schematic reads 0.49 deg at tt and 1.67 deg at ss_hot on the same bench, with a fixed part of 36 fF. The drawn slice covers 135 by 103 um. `make picture` redraws the picture from the GDS that the extraction writes.

## Verification

Every row of the specification is judged by `signoff run signoff/beam.toml` at tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C), and the mismatch rows on three fixed seeds at tt. Each bench drives the element through 50 ohm sources with real edges: the LO as two 0.3 V sines at 4.8 GHz, the RF with 150 fF of pad and ESD capacitance at the pin, the static lines through 1 kohm. Each bus carries the idle load of three elements (`spice/beam_idle.spice`, on its own supply) and 300 fF for the next stage. The RF tone is always above the LO. Every element run ramps the supply from zero and releases lorst 50 ps before a rising edge of lop.

| Bench | Kind | What it runs | Prints |
|---|---|---|---|
| function | deck | 40 ns, codes 0 and 8 at trim 4, IF 75 MHz | quad_step_deg, power_mw |
| startup | deck | 30 ns from a 2 ns supply ramp, lorst released at 5.15 ns | phases_ns |
| match | command | trim search through `rtl/beam_ctrl.sv` in Icarus, three S11 pairs of 10 ns, then the final pair | trim_code, s11_db |
| phase | command | trim search, eight codes stepped in one 136 ns transient, gain run of 32 ns at f_LO/64 on the weakest code, slice characterisation | rms_phase_err_deg, rms_amp_err_db, gain_db, slice end phases |
| compress | command | five RF levels from -20 to +5 dBm of 18 ns each at trim 4 | gain and compression at each level |
| noise | deck | .noise with mixer path 0 and one slice held in the sample phase | nf_db, an estimate |
| divider | deck | 6.5 ns of the divider alone with the full supply from the start, lorst released at 1 ns, each output loaded by the phase generator's input inverter and 10 fF | duty_i_pct, duty_q_pct, iq_deg, settle_ns, edge_ps, power_mw |
| phases | deck | the phase generator alone, 2.6 ns from 56 ps clock edges, loaded with the element's mixer, eight slices and wiring | width_min_ps, gap_min_ps, peak_min_pct, power_mw, gate_ff |

S11 is read at exactly f_LO with the baseband at DC, from the difference of two runs with the RF source at 0 and 180 degrees, which cancels the LO kickback. Phase and amplitude are single-bin DFTs of the differential I output over one IF period after 3 ns of settling, taken relative to the mean over the eight codes of the same run. The trim search runs the control logic in Icarus (`benches/trim_tester.sv`), which answers each step many clocks late and holds the opposite level of trim_cmp between answers, so the trim code always comes from the transistors' compare.

The noise figure is an estimate. The network is held still in one phase, so the estimate covers the thermal noise of the switches and the source and leaves out harmonic folding, sampled kT/C noise and the charge sharing onto the buses. It reads well below the noise figure of the clocked element.

The measurements in `tcl/measure.tcl` and the code map in `tcl/codemap.tcl` have their own tests (`make test`), with known signals, both orders of unequal values and broken inputs. `tests/faults/swapped_iq.patch` is a planted fault, applied by sign-off to a copy, which exchanges i and q at the phase generator and must fail the function row.

The cost of each bench, as wall time of one run while the whole sign-off shared the 8 cores (`signoff run` at this landing):

| Bench | tt | ss_cold | ss_hot | ff_hot | Mismatch samples |
|---|---|---|---|---|---|
| function | 225 s | 161 s | 143 s | 260 s | |
| startup | 120 s | 88 s | 76 s | 152 s | |
| match | 378 s | 314 s | 290 s | 417 s | |
| phase | 1174 s | 1021 s | 900 s | 1229 s | 1026 to 1080 s |
| compress | 360 s | 217 s | 193 s | 273 s | |
| noise | 1 s | 1 s | 1 s | 1 s | |
| divider | 17 s | 18 s | 18 s | 17 s | |

The divider row is the CPU time of `signoff sim` for that bench alone. The whole run took 27 minutes of wall time and 190 CPU minutes on 8 cores, the planted fault included (131 s). One element transient costs about 4 s of CPU per ns at tt (40 ns of the function deck in 198 s, run alone).

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the element |
| rtl/ | control logic, the generated code map and its generator |
| benches/ | ngspice decks and Tcl command benches |
| tcl/ | measurements and element runs used by the benches |
| tests/ | tests of the measurements and the code map, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script of the drawn slice |
| doc/ | design review, design failures and the picture of the slice with its script |

# madrona-beam

madrona-beam is a hard IP macro on IHP SG13G2: one element of an all-passive switched-capacitor beamforming receiver at 2.4 GHz, with 32 phase steps of 11.25 degrees. The RF pin is matched by a 4-path 25% passive mixer whose baseband resistors are replaced by charge-redistribution slices. The slices weight each baseband path by an approximate sine and cosine, and their charge packets are averaged on four summing buses (I+, Q+, I-, Q-) that the other elements of the array share. No biased gm-stage sits ahead of the buses, so strong interferers reach the point where the beam cancels them without being compressed first.

```
 lo_p/lo_n 4.8 GHz        +-----------+  i,ib,q,qb   +-----------+  ph0..ph3 (25%, rail to rail)
 ---------------------->  | divider   | ------------> | phases    | ------------------------------+
 lorst -----------------> | CML /2 +  |   2.4 GHz     | AND gates |--> pre0..pre3 (idle load)     |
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
| lop, lon | in | differential LO at 2 f_LO (4.8 GHz), AC coupled inside the divider |
| lorst | in | divider reset, active high, retimed on the LO input inside the divider |
| a4..a0, ab4..ab0 | in | bank code and its complement, static |
| t2..t0, tb2..tb0 | in | trim code and its complement, static |
| quad3..quad0 | in | quadrant, one-hot, static |
| pre0..pre3 | out | input of each final phase driver, for the idle load of a single-element test |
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

The sampled capacitance sets the baseband resistance R_BB = 1/(2 f_LO C_s), and with it the input match. A trim search adjusts C_s at test. The tester sets trim_start, then for each of three steps measures Re(Z_in) at exactly f_LO, drives trim_cmp, raises trim_valid and drops it again. The search keeps a bit when the compare is 1. The phase code is mapped to a bank code by `rtl/beam_codemap.svh`, which `rtl/gen_codemap.tcl` generates from the slice characterisation in `rtl/slice_char_tt.csv` (`make codemap`).

## Changes from the 65 nm original

The element follows the resistor-to-slice transformation of the 65 nm receiver of Soer, Klumperink, Nauta and van Vliet (ISSCC, "A 1.5-to-5.0GHz Input-Matched +2dBm P1dB All-Passive Switched-Capacitor Beamforming Receiver Front-End in 65nm CMOS"). These parts differ, and why:

| Part | 65 nm original | This element | Reason |
|---|---|---|---|
| Process | 65 nm LP CMOS | SG13G2 lv NMOS at 1.2 V | the target chip's process; R_on times W is about 655 ohm um at tt and 950 at ss_hot, so every switch and driver is larger |
| Band | 1.5 to 5.0 GHz | 2.4 GHz, divider working from 3.0 to 6.0 GHz input | one industrial band, which lets the mixer and slice be sized for one f_LO |
| Capacitors | 5-metal fringe capacitors | cap_cmim, one instance per unit of about 20 fF | density and ratio matching in this kit |
| Input match | set by the capacitor values | 3-bit trim of the sampled capacitance on its own node, set by a search at test | the MIM capacitance spreads by +-10% and the switch resistance with process, and the trim node moves R_BB without moving alpha |
| Phase code | uniform steps of alpha | a code map from the characterised slice, eight of 32 bank codes per quadrant | uniform alpha leaves 3 degrees RMS before any parasitic |
| Offset capacitors | 1/16 offset capacitors | the fixed part of each side held at 2 units, node capacitance included | the switch junctions on the alpha nodes already fill the 2 units, so no offset capacitor is drawn |
| Divider reset | none described | lorst retimed on the LO input | every element of an array must start on the same 4.8 GHz edge, or two LOs can run 180 degrees apart |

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

The whole run took 27 minutes of wall time and 190 CPU minutes on 8 cores, the planted fault included (131 s). One element transient costs about 4 s of CPU per ns at tt (40 ns of the function deck in 198 s, run alone).

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the element |
| rtl/ | control logic, the generated code map and its generator |
| benches/ | ngspice decks and Tcl command benches |
| tcl/ | measurements and element runs used by the benches |
| tests/ | tests of the measurements and the code map, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

# Beam element

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_hot
CROSSED := ss_cold_bcs,ss_hot_bcs,ff_hot_lv,ff_hot_lv_wcs,ff_cold,sf_cold,fs_cold,sf_cold_hv,fs_hot_lv
TCLSH ?= tclsh
PYTHON ?= python3
VENV := build/venv
RUN ?= build/signoff/beam
NAME ?= the sign-off in $(RUN)

# An element run takes about 1.5 times the CPU when every core is busy, so the
# sign-off runs at most four benches at a time.
JOBS ?= 4

.PHONY: sim check test blocks codemap codemap-char idle-check idle-load compress mismatch-slow mismatch-30 codes-32 low-if crossed crossed-slice lock layout layout-draw picture datasheet results

# the element at tt on the extracted slice: trim search, then the phase and amplitude of each code
sim: layout
	signoff sim signoff/beam.toml phase --corner tt --samples 0

# measurement tests, the drawn slice, then the sign-off of every configuration
check: test layout
	@for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || exit 1; \
	done

test:
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_slice_char.tcl
	$(TCLSH) tests/test_codemap.tcl
	$(TCLSH) tests/test_merge_fingers.tcl
	$(TCLSH) tests/test_gen_idle.tcl
	$(TCLSH) tests/test_reports.tcl
	$(TCLSH) tests/test_model.tcl
	$(TCLSH) tests/test_null.tcl
	$(PYTHON) tests/test_datasheet.py
	$(TCLSH) tests/test_compress.tcl
	$(TCLSH) tests/test_noise.tcl
	$(TCLSH) tests/test_low_if.tcl
	$(PYTHON) tests/test_results_table.py
	$(TCLSH) tests/test_startup.tcl
	$(TCLSH) tests/test_element.tcl

# slice characterised at every corner, then the code map chosen from all four
codemap-char:
	signoff sim benches/records.toml slicechar --corner $(CORNERS) --out build/codemap
	$(TCLSH) tcl/collect_char.tcl build/codemap/spec/slicechar
	$(TCLSH) rtl/gen_codemap.tcl

# code map from the committed characterisations
codemap:
	$(TCLSH) rtl/gen_codemap.tcl

# idle load from the extracted slice's 3/4 capacitor nodes
idle-load:
	$(TCLSH) tcl/gen_idle.tcl build/extracted/beam_slice_merged.spice spice/beam_idle.spice

# four live elements against one element with the idle load, at tt and ss_hot
idle-check:
	signoff sim benches/records.toml idle_check --corner tt,ss_hot -j 2 --out build/idle_check

# block benches of the clock path at every corner, which no locked row reads
blocks:
	signoff sim signoff/beam.toml divider phases --corner $(CORNERS) --out build/blocks

# power sweep, Rapp fit and model P1dB at every corner, as in sign-off
compress:
	signoff sim signoff/beam.toml compress --corner $(CORNERS) -j 2 --out build/compress

# three mismatch samples of the phase bench at the slow hot corner
mismatch-slow:
	signoff sim signoff/beam.toml phase --corner ss_hot --samples 3 -j 3 --out build/mismatch_slow

# thirty mismatch samples of the phase bench at tt
mismatch-30:
	signoff sim signoff/beam.toml phase --corner tt --samples 30 -j 8 --out build/mismatch_30

# all 32 phase codes on transistors at every corner, with the model beside them
codes-32:
	signoff sim benches/records.toml codes --corner $(CORNERS) --samples 0 -j 2 --out build/codes_32

# codes 0 and 7 at the low end of the IF band, transistors against the model
low-if:
	signoff sim benches/records.toml lowif --corner tt,ss_hot --samples 0 -j 2 --out build/low_if

# shortest bench of each block at the crossed corners
crossed:
	signoff sim benches/crossed.toml divider phases function --corner $(CROSSED) --samples 0 -j 3 --out build/crossed

# drawn slice alone at the crossed corners
crossed-slice:
	signoff sim benches/crossed_slice.toml slice --corner $(CROSSED) --samples 0 -j 3 --out build/crossed_slice

# drawn slice from the kit's device generators
layout-draw:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/beam_slice.tcl

# the drawn slice extracted by Magic, with the fingers of each switch merged, and the idle load that follows it
layout: layout-draw
	signoff extract layout/extract.toml beam_slice
	$(TCLSH) tcl/merge_fingers.tcl build/extracted/beam_slice.spice build/extracted/beam_slice_merged.spice
	$(MAKE) idle-load

# picture of the slice from the GDS that the extraction writes
picture: layout
	$(PYTHON_EXE) doc/render_slice.py build/extracted/beam_slice.gds doc/beam_slice.png

# plots of the datasheet from one sign-off run folder (RUN=...)
datasheet: $(VENV)/matplotlib
	$(VENV)/bin/python doc/plot_datasheet.py $(RUN)

# results tables of the README and the datasheet from one sign-off run folder
results:
	$(PYTHON) doc/results_table.py $(RUN) "$(NAME)"

# matplotlib in its own environment, because the Python of the machine has none
$(VENV)/matplotlib:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib
	touch $@

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

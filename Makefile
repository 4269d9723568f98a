# Beam element

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: sim check test codemap lock layout picture

# the element at tt, with the phase of each code
sim:
	signoff sim signoff/beam.toml phase --corner tt

# measurement tests, the drawn slice, then the sign-off of every configuration
check: test layout
	@for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test:
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_slice_char.tcl
	$(TCLSH) tests/test_codemap.tcl

# code map from the committed slice characterisation
codemap:
	$(TCLSH) rtl/gen_codemap.tcl

# drawn slice from the kit's device generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/beam_slice.tcl

# picture of the slice from the GDS that the extraction writes
picture: layout
	signoff extract signoff/slice.toml beam_slice
	$(PYTHON_EXE) doc/render_slice.py build/extracted/beam_slice.gds doc/beam_slice.png

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

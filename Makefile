# Beam element

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH ?= tclsh

.PHONY: sim check test codemap lock

# the element at tt, with the phase of each code
sim:
	signoff sim signoff/beam.toml phase --corner tt

# measurement tests, then the sign-off of every configuration
check: test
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

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

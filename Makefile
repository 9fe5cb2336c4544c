SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/tamgauge_gain_network.spice

.PHONY: all netlists check-generated sim bench-tests signoff test clean cmrange crossings

all: netlists

# GENERATED NETLISTS
netlists: $(GENERATED)

spice/tamgauge_gain_network.spice: scripts/gain_network.tcl
	$(TCLSH) scripts/gain_network.tcl $@

# The committed copies must be what the scripts type out.
check-generated:
	$(TCLSH) scripts/gain_network.tcl spice/tamgauge_gain_network.spice
	git diff --exit-code -- $(GENERATED)

# CHANNEL AT TYPICAL
sim: netlists
	$(SIGNOFF) sim signoff/tamgauge.toml channel --corner tt

# TESTS AND SIGN-OFF
bench-tests:
	$(TCLSH) tests/bench_tests.tcl

signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated bench-tests signoff

clean:
	rm -rf build

# RECORDS OUTSIDE CI
cmrange: netlists
	$(TCLSH) scripts/crossings.tcl cmrange

crossings: netlists
	$(TCLSH) scripts/crossings.tcl crossings

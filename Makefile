SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/tamgauge_gain_network.spice

.PHONY: all netlists check-generated layout layout-image sim bench-tests signoff test clean cmrange crossings

all: netlists

# GENERATED NETLISTS
netlists: $(GENERATED)

spice/tamgauge_gain_network.spice: scripts/gain_network.tcl
	$(TCLSH) scripts/gain_network.tcl $@

# The committed copies must be what the scripts type out.
check-generated:
	$(TCLSH) scripts/gain_network.tcl spice/tamgauge_gain_network.spice
	git diff --exit-code -- $(GENERATED)

# OTA LAYOUT
# Magic refuses to write over an old GDS, so it is removed first.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/tamgauge_ota.gds

build/layout/tamgauge_ota.gds: layout/tamgauge_ota.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tamgauge_ota.tcl > magic.log 2>&1 < /dev/null
	@grep -E "bbox|drc:" build/layout/magic.log || true
	test -s $@

layout-image: doc/tamgauge_ota_layout.png

doc/tamgauge_ota_layout.png: build/layout/tamgauge_ota.gds layout/layout_image.py
	$(PYTHON_EXE) layout/layout_image.py $< $@

# CHANNEL AT TYPICAL
sim: netlists
	$(SIGNOFF) sim signoff/tamgauge.toml channel --corner tt

# TESTS AND SIGN-OFF
bench-tests:
	$(TCLSH) tests/bench_tests.tcl

signoff: netlists layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated bench-tests layout signoff

clean:
	rm -rf build

# RECORDS OUTSIDE CI
cmrange: netlists
	$(TCLSH) scripts/crossings.tcl cmrange

crossings: netlists
	$(TCLSH) scripts/crossings.tcl crossings

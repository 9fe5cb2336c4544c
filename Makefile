SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/tamgauge_gain_network.spice layout/gain_network_order.tcl

.PHONY: all netlists model check-generated layout layout-image sim bench-tests model-tests signoff test clean cmrange crossings plots \
	noise-record noise-record-fault noise-record-tests load-noise

all: netlists

# GENERATED NETLISTS
netlists: $(GENERATED)

# The network's netlist and the order of its drawn units come from one script.
spice/tamgauge_gain_network.spice layout/gain_network_order.tcl &: scripts/gain_network.tcl
	$(TCLSH) scripts/gain_network.tcl $(GENERATED)

# The committed copies must be what the scripts type out.
check-generated:
	$(TCLSH) scripts/gain_network.tcl $(GENERATED)
	git diff --exit-code -- $(GENERATED)

# LAYOUT
# Each block's script sources layout/draw.tcl. Magic refuses to write over an
# old GDS, so it is removed first.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS := $(patsubst %,build/layout/%.gds,$(basename $(notdir $(wildcard layout/tamgauge_*.tcl))))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@grep -E "bbox|drc:" build/layout/$*.log || true
	test -s $@

build/layout/tamgauge_gain_network.gds: layout/gain_network_order.tcl

layout-image: $(patsubst build/layout/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/layout/%.gds layout/layout_image.py
	$(PYTHON_EXE) layout/layout_image.py $< $@

# CHANNEL MODEL
# The model testbench compiles its own copy in its run folder, so this one
# serves runs outside signoff.
OPENVAF ?= openvaf

model: build/models/tamgauge_channel.osdi

build/models/tamgauge_channel.osdi: models/tamgauge_channel.va
	mkdir -p build/models
	$(OPENVAF) $< -o $@

# CHANNEL AT TYPICAL
# The channel's configuration simulates the drawn OTA, so its GDS comes first.
sim: netlists layout
	$(SIGNOFF) sim signoff/tamgauge.toml channel --corner tt

# TESTS AND SIGN-OFF
bench-tests:
	$(TCLSH) tests/bench_tests.tcl

model-tests:
	$(TCLSH) tests/model_tests.tcl

signoff: netlists layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: check-generated bench-tests model-tests noise-record-tests layout signoff

clean:
	rm -rf build

# RECORDS OUTSIDE CI
cmrange: netlists
	$(TCLSH) scripts/crossings.tcl cmrange

crossings: netlists
	$(TCLSH) scripts/crossings.tcl crossings

# The plots' testbenches run the OTA extracted, so the layout comes first.
plots: netlists layout
	command -v gnuplot >/dev/null || (apt-get update && apt-get install -y --no-install-recommends gnuplot-nox)
	$(TCLSH) plots/plots.tcl

# The OTA's schematic with its degenerated load and with the resistors
# shorted, written into doc/ota.rst.
load-noise:
	$(TCLSH) scripts/load_noise.tcl

noise-record: netlists layout
	command -v gnuplot >/dev/null || (apt-get update && apt-get install -y --no-install-recommends gnuplot-nox)
	$(TCLSH) scripts/noise_record.tcl

# The planted fault runs in a copy of the working tree, and only a failed
# record that names the rms mismatch counts as caught.
NOISE_FAULT := build/noise_record_fault

noise-record-fault:
	rm -rf $(NOISE_FAULT)
	mkdir -p $(NOISE_FAULT)/copy
	rsync -a --exclude /build/ --exclude /.git/ ./ $(NOISE_FAULT)/copy/
	cd $(NOISE_FAULT)/copy && patch -p1 < ../../../tests/faults/noise_record_no_source.patch
	@if $(MAKE) -C $(NOISE_FAULT)/copy noise-record > $(NOISE_FAULT)/run.log 2>&1; then \
		echo "noise-record-fault: the record passed without its source"; exit 1; \
	fi
	@grep "rms mismatch" $(NOISE_FAULT)/run.log || \
		(echo "noise-record-fault: the record failed for another reason (see $(NOISE_FAULT)/run.log)"; exit 1)
	@echo "noise-record-fault: the record without its source failed on its rms"

noise-record-tests:
	$(TCLSH) tests/noise_record_tests.tcl

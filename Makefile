LEAVES := bandgap_core error_amp startup output_buffer power_down
CONFIG := signoff/safestartref.toml
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists rtl layout test wakeup signoff clean

all: netlists rtl

# NETLISTS
netlists: $(LEAVES:%=build/%.spice)

build/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@

# SEQUENCER IMAGE FOR D_COSIM
rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := bandgap_core error_amp bandgap

layout: $(DRAWN:%=build/gds/%.gds)

$(DRAWN:%=build/gds/%.gds) &: layout/bandgap.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/bandgap.py -rd out=build/gds

# LAYOUT RULES
.PHONY: rules

rules: layout
	python3 layout/rules.py $(DRAWN:%=build/gds/%.gds)

# MISMATCH BREAKDOWN
MISMATCH := python3 -m measure.mismatch
SAMPLES := 30

.PHONY: mismatch

mismatch: netlists
	$(MISMATCH) netlists $(LEAVES)
	for source in $$($(MISMATCH) sources); do \
	  signoff sim benches/mismatch.toml spread --corner typical --samples $(SAMPLES) -j 2 \
	    -D source=$$source --out build/mismatch/runs/$$source || exit 1; \
	done
	$(MISMATCH) table --samples $(SAMPLES)

# CHECKS
test:
	python3 -m pytest -q tests

wakeup: all
	signoff sim $(CONFIG) wakeup --corner typical

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

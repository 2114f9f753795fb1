ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
LEAVES := bandgap_core error_amp startup output_buffer power_down
CONFIG := signoff/safestartref.toml
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists rtl layout extraction model test wakeup signoff clean crossings

all: netlists rtl extraction model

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

# VERILOG-A MODEL
model: build/safestartref.osdi

build/safestartref.osdi: model/safestartref.va
	@mkdir -p build
	openvaf $< -o $@

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := bandgap_core error_amp bandgap

layout: $(DRAWN:%=build/gds/%.gds) doc/bandgap_layout.png

$(DRAWN:%=build/gds/%.gds) &: layout/bandgap.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/bandgap.py -rd out=build/gds

doc/bandgap_layout.png: build/gds/bandgap.gds layout/png.py
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=$@

# LAYOUT RULES
.PHONY: rules

rules: layout
	python3 layout/rules.py $(DRAWN:%=build/gds/%.gds)

# EXTRACTION
# Magic gives every npn13G2 the kit's default self-heating, which stalls at zero current and at
# cold, so signoff is handed copies with selft=0. The extraction empties the configuration's
# extracted path, or signoff would look for those copies before they exist.
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)

extraction: $(DRAWN:%=build/pex/%.spice)

$(EXTRACTED) &: $(DRAWN:%=build/gds/%.gds) build/bandgap_core.spice build/error_amp.spice netlist/bandgap.spice
	signoff extract signoff/bandgap.toml -D extracted= $(DRAWN) --out build/signoff/extract

build/pex/%.spice: build/extracted/%.spice layout/selft.py
	python3 layout/selft.py $< $@

# CROSSINGS
, := ,
# Each block's shortest bench and the wake-up at the corners of benches/crossings.toml, at the
# corner's own temperature, without mismatch samples; make -j3 crossings runs three corners at once.
CROSSINGS := ss_cold_high ff_hot_low ff_cold_low ff_wcs_cold ff_wcs_hot ss_bcs_cold ss_bcs_hot \
	sf_cold sf_hot fs_cold fs_hot
crossing_temp = $(if $(findstring cold,$(1)),-40,125)
crossing_vdd = $(if $(filter ss_cold_high ff_wcs_cold ff_wcs_hot sf_hot fs_hot,$(1)),1.32,1.08)
SIM_CROSSING = signoff sim benches/crossings.toml $(1) --corner $(2) --samples 0 \
	--at temp=$(call crossing_temp,$(2)) $(3) --out build/crossings/$(2)_$(1)

crossings: $(CROSSINGS:%=build/crossings/%.txt)

build/crossings/%.txt: all
	@mkdir -p build/crossings
	{ $(call SIM_CROSSING,wakeup,$*,--at pd_pulse=0 --at vddd=$(call crossing_vdd,$*) --at cload=1e-11$(,)1e-10); \
	  $(call SIM_CROSSING,core_start,$*); \
	  $(call SIM_CROSSING,ea_loop,$*); \
	  $(call SIM_CROSSING,buffer_loop,$*); \
	  $(call SIM_CROSSING,current,$*); \
	  $(call SIM_CROSSING,ramp,$*,--at ramp=1e-5$(,)1e-3); } > $@.part
	mv $@.part $@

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

# SEQUENCER BENCH AND FLOW
.PHONY: logic flow

logic:
	python3 tests/logic/run.py

flow:
	flow/run.sh

# DATASHEET CURVES
# RUN is a folder left by signoff run or signoff sim. SPREAD names the folder of the spread row when
# it was simulated apart from the other benches.
RUN := build/signoff/safestartref
SPREAD := $(RUN)

.PHONY: datasheet

datasheet:
	@test -d $(RUN)/spec || { echo "no sign-off run in $(RUN): run make signoff first, or name a run with RUN="; exit 1; }
	python3 -m doc.plots $(RUN) --spread $(SPREAD) --config $(CONFIG) --out doc

# CHECKS
# The tests read the leaves' netlists, so they build them first.
test: netlists
	python3 -m pytest -q tests

wakeup: all
	signoff sim $(CONFIG) wakeup --corner typical

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

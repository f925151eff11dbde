PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/segdom.toml

# The ten trim searches outside CI use a copy of the configuration with every time-out
# twenty times longer.
LONG = build/segdom-long.toml
CROSS = build/segdom-crossings.toml

.PHONY: test unit signoff conversion conversion-corners trim-samples supply-order crossings layout lvs-schematic extraction \
	layout-picture datasheet

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

# signoff builds nothing, so the drawn core and its checked schematic come first. The
# drawn core's configuration runs beside the main one, and its report follows.
signoff: extraction
	status=0; $(SIGNOFF) run signoff/integrator1.toml > build/integrator1.log 2>&1 & core=$$!; \
		$(SIGNOFF) run $(CONFIG) || status=1; wait $$core || status=1; \
		cat build/integrator1.log; exit $$status

# MAIN JOB
conversion: extraction
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# OUTSIDE CI
$(LONG): $(CONFIG)
	mkdir -p build
	{ echo 'patience = 20'; cat $(CONFIG); } > $@

conversion-corners: extraction
	-$(SIGNOFF) sim $(CONFIG) conversion --corner slow
	-$(SIGNOFF) sim $(CONFIG) conversion --corner fast

trim-samples: $(LONG) extraction
	$(SIGNOFF) sim $(LONG) trim --corner tt --samples 10

# each block's shortest bench at the crossings of process, supplies, temperature and passives
$(CROSS): $(CONFIG) benches/crossing-corners.toml
	mkdir -p build
	cat $(CONFIG) benches/crossing-corners.toml > $@

crossings: $(CROSS) extraction
	-$(SIGNOFF) sim $(CROSS) ota1_loop ota2_loop qfg_line hv_oxide wakeup pd_current \
		--corner ff_low,ss_bcs,ff_wcs --out build/signoff/crossings

# power-up with VDD ramped before VDDH, at slow and fast; a missed row does not stop the second
supply-order: extraction
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner slow --at vdd_first=1
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner fast --at vdd_first=1

# LAYOUT
# The drawn core and the schematic that LVS reads, which is the core with its children less
# the estimated wire loads that the extraction replaces.
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_SPICE = spice/integrator1_core.spice spice/ota1.spice spice/qfg_switch.spice \
	spice/trim_array.spice spice/topswitch.spice spice/pdswitch.spice

# the GDS is always drawn afresh, so a patched script can never leave an older one behind
layout: lvs-schematic
	mkdir -p build/gds && rm -f build/gds/integrator1_core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) GDS=build/gds/integrator1_core.gds $(KLAYOUT) -zz -r layout/integrator1.py
	test -s build/gds/integrator1_core.gds

lvs-schematic: build/lvs/integrator1_core.spice

build/lvs/integrator1_core.spice: $(CORE_SPICE)
	mkdir -p build/lvs
	cat $(CORE_SPICE) | grep -v -i ' cparasitic ' > $@

# Magic's extraction of the drawn core, then its exact reduction (shorted dummies dropped,
# fingers joined) that the whole-modulator benches of signoff/segdom.toml simulate;
# signoff/integrator1.toml judges the core on Magic's netlist itself. The wake-up from VDD
# names the inner plate node of each core capacitor that it starts at VDD.
extraction: layout
	$(SIGNOFF) extract signoff/integrator1.toml integrator1_core
	$(PYTHON) layout/reduce_extraction.py build/extracted/integrator1_core.spice \
		build/extracted/integrator1_core.reduced.spice
	$(PYTHON) -m benches.start_charge build/extracted/integrator1_core.reduced.spice benches/wakeup.sp \
		build/extracted/integrator1_core.start.ic

# picture for the documentation, drawn from the current GDS
layout-picture: layout
	GDS=build/gds/integrator1_core.gds PNG=doc/integrator1_layout.png $(KLAYOUT) -zz -r layout/render.py

# DATASHEET
# RUN is a signoff output folder, and COMMIT must be the commit that it was run on.
RUN ?= build/signoff/segdom
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) $(COMMIT) > doc/datasheet.md.new || { rm -f doc/datasheet.md.new; exit 1; }
	mv doc/datasheet.md.new doc/datasheet.md
	$(PYTHON) doc/plots.py $(RUN)

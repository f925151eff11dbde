PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/segdom.toml

# The ten trim searches outside CI use a copy of the configuration with every time-out
# twenty times longer.
LONG = build/segdom-long.toml

.PHONY: test unit signoff conversion conversion-corners trim-samples supply-order

# TESTS AND SIGN-OFF
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	$(SIGNOFF) run $(CONFIG)

# MAIN JOB
conversion:
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# OUTSIDE CI
$(LONG): $(CONFIG)
	mkdir -p build
	{ echo 'patience = 20'; cat $(CONFIG); } > $@

conversion-corners:
	-$(SIGNOFF) sim $(CONFIG) conversion --corner slow
	-$(SIGNOFF) sim $(CONFIG) conversion --corner fast

trim-samples: $(LONG)
	$(SIGNOFF) sim $(LONG) trim --corner tt --samples 10

# wake-up with VDD ramped before VDDH, at slow and fast; a missed row does not stop the second
supply-order:
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner slow --at vdd_first=1
	-$(SIGNOFF) sim $(CONFIG) wakeup --corner fast --at vdd_first=1

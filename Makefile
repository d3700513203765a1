CONFIG := signoff/farloop.toml
CORNER := tt
VENV := build/venv
SPICE_BENCHES := mod_dc mod_tone mod_start ota1_ac ota1_cmfb ota2_cmfb int1_loop int2_loop int1_noise quant summer_lag trim

# benches' post scripts run python3 from the same path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup budget test signoff crossings ota1_mc $(SPICE_BENCHES)

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

budget: setup
	python3 -m budget --corner $(CORNER)

test: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

$(SPICE_BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# its row is stated at the slow corner only
ota1_mc: setup
	signoff sim $(CONFIG) $@ --corner slow_cold --samples 40

# once, outside CI, before the corners count as closed
crossings: setup
	crossings/run

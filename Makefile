CONFIG := signoff/farloop.toml
CORNER := tt
VENV := build/venv
SPICE_BENCHES := mod_dc mod_tone mod_start mod_pd mod_wake mod_reset mod_recover ota1_ac ota1_cmfb ota2_cmfb int1_loop int2_loop int1_noise quant summer_lag trim

# benches' post scripts run python3 from the same path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout layout_plots wiring budget test signoff crossings ota1_mc model agree agree_reset mod_long offset replay spread power floorplan pd_record modes_plot $(SPICE_BENCHES)

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

layout: setup
	python3 layout/ota.py ota1 build/gds/ota1.gds
	python3 layout/ota.py ota2 build/gds/ota2.gds
	python3 layout/bank.py bank1 build/gds/bank1.gds
	python3 layout/bank.py bank2 build/gds/bank2.gds
	python3 layout/resistor1.py build/gds/resistor1.gds
	python3 layout/resistor2.py build/gds/resistor2.gds
	python3 layout/dac.py build/gds/dac.gds
	python3 layout/summer.py build/gds/summer.gds
	python3 layout/retimer.py build/gds/retimer.gds
	python3 layout/comparator.py build/gds/comparator.gds

# lvs match and extraction, then each output's share of the wiring capacitance
wiring: layout
	signoff extract signoff/ota1.toml ota1
	python3 layout/wiring.py build/extracted/ota1.spice outp outn
	signoff extract signoff/ota2.toml ota2
	python3 layout/wiring.py build/extracted/ota2.spice outp outn
	signoff extract signoff/modulator.toml summer
	python3 layout/wiring.py build/extracted/summer.spice sump sumn
	signoff extract signoff/quantizer.toml comparator
	python3 layout/wiring.py build/extracted/comparator.spice outl outr inp inn
	signoff extract signoff/quantizer.toml retimer
	python3 layout/wiring.py build/extracted/retimer.spice dpp dnp
	python3 layout/wiring.py build/extracted/retimer.spice dpn dnn clk

budget: setup
	python3 -m budget --corner $(CORNER)

test: setup
	python3 -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

$(SPICE_BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the loop model and its comparison with the transistors, from block runs at the corner
model agree: setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# its row is stated at the slow corner only
ota1_mc: setup layout
	signoff sim $(CONFIG) $@ --corner slow_cold --samples 40

# once, outside CI, before the corners count as closed
crossings: setup layout
	crossings/run

# once a corner, outside CI: 64 + 8192 cycles on transistors (about 165 CPU-minutes at tt) beside
# the model's noise-free run over the same cycles (its long_ figures)
mod_long: setup layout
	signoff sim long/farloop_long.toml mod_long model --corner $(CORNER) -j 2 --out build/long-$(CORNER)

# the dc run at tt with each block's supply current, outside CI
power: setup layout
	python3 benches/supply_split.py cells/top/farloop.spice build/power/farloop.spice
	signoff sim long/farloop_long.toml mod_power --corner tt --out build/power-tt

# power-down currents with the clock running and held low, and the quantizer alone in pd and rst, at the three
# corners and at ff, 1.98 V, -40 C, outside CI
pd_record: setup layout
	signoff sim long/farloop_long.toml mod_pd mod_pd_stopped quant_modes --corner tt,slow_cold,fast_hot,ff_cold_rc_low -j 3 --out build/pd-record

# power-down, wake-up and reset in one run at tt, and its timing picture
modes_plot: setup layout
	signoff sim long/farloop_long.toml mod_modes --corner tt --out build/modes
	python3 doc/plots/plot_modes.py build/modes/spec/mod_modes

# the agreement from a start in reset, outside CI
agree_reset: setup layout
	signoff sim long/farloop_long.toml agree_reset --corner $(CORNER) --out build/agree_reset-$(CORNER)

# the model's untrimmed input-referred offset over fixed mismatch samples
offset: setup layout
	signoff sim long/farloop_long.toml offset --corner tt --samples 20 -j 4 --out build/offset

# wire loads between the blocks from the core floorplan, and its picture
floorplan: layout
	python3 layout/floorplan.py --picture build/gds/floorplan.gds
	python3 doc/plots/plot_layout.py build/gds/floorplan.gds doc/plots/floorplan.png

# the layout pictures in doc/plots, from the drawn cells
DRAWN := ota1 ota2 bank1 bank2 resistor1 resistor2 dac summer retimer comparator
layout_plots: layout
	python3 doc/plots/plot_layout.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds doc/plots/$(cell)_layout.png)

# the first integrator replayed with the model's bitstream, and the spread of one long record's harmonic
replay spread: setup layout
	signoff sim long/farloop_long.toml $@ --corner $(CORNER) --out build/$@-$(CORNER)

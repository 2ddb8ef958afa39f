# dac8 build and checks

PYTHON ?= python3
CONFIG := signoff/dac8.toml
export TMPDIR ?= /tmp

.PHONY: all setup full test signoff tables stimulus standby-crossing pd-corners ramp-full psrr-transient iref-resistance iref-low randomization-sigma band rails-ramp dynamic-agreement crossings noise plots flow latch-closing clean

all: encoder

include logic/encoder.mk
include layout/layout.mk

# Install the Python packages that the scripts import
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Run the whole circuit at the typical corner and print its figures
full: setup encoder gds
	@echo "full: the whole circuit at tt, about 9 minutes of CPU at one thread, silent while ngspice runs"
	signoff sim $(CONFIG) full --corner tt

# Unit tests of the measurements and the netlist writer, then the encoder bench
test: setup encoder
	@echo "test: the unit tests and the encoder's testbench, about 20 s"
	$(PYTHON) -m pytest -q tests
	bash logic/run.sh

# Every check of the sign-off, as CI runs it
signoff: setup encoder gds
	@echo "signoff: dac8 on 7 cores beside the drawn blocks one after another on 1, about 40 minutes on 8 cores"
	(status=0; for block in unary_array binary_sources switch_row; do \
	   signoff run signoff/$$block.toml -j 1 || status=1; done; exit $$status) & blocks=$$!; \
	  signoff run $(CONFIG) -j 7; status=$$?; wait $$blocks && exit $$status

# Every code at every start position at tt, with mismatch samples 1 and 2, to check the
# ramp bench's composition
ramp-full: setup gds
	@echo "ramp-full: 4096 DC points at tt for each of three runs, 11 to 14 minutes of CPU each"
	signoff sim benches/long.toml ramp_full --corner tt --samples 2

# Clocked 1 MHz ripple on AVDD and on DVDD at codes 128 and 255 at every corner, four runs at a time
psrr-transient: setup encoder
	@echo "psrr-transient: twelve runs of 23 to 27 minutes of CPU, about 85 minutes on 4 cores"
	signoff sim benches/long.toml psrr_tran --corner tt,ss_cold,ff_hot --at psrr_code=128,255 --at rippled=1,2 -j 4 \
	  --out build/signoff/psrr-transient

# AVDD rejection against IREF's source resistance at every corner, codes 0, 128 and 255, no mismatch
IREF_OUT := build/signoff/iref-resistance
IREF_RESISTANCES := 1meg,3meg,10meg,30meg
iref-resistance: setup gds
	@echo "iref-resistance: twelve psrr runs of about 20 s, two at a time, then the table and the plot"
	signoff sim benches/sweeps.toml psrr_iref --at riref=$(IREF_RESISTANCES) --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(IREF_OUT)
	$(PYTHON) scripts/plot_iref_resistance.py $(IREF_OUT)/spec --resistances $(IREF_RESISTANCES)

# The rows' benches and the model's sfdr at the low end of IREF at every corner, with the rows'
# mismatch samples. A missed row is printed in the table, and the target fails only where a run
# gave no value.
IREF_LOW := 15.7u
IREF_LOW_OUT := build/signoff/iref-low
IREF_LOW_CORNERS := tt,ss_cold,ff_hot
iref-low: setup encoder gds
	@echo "iref-low: ramp, settle, glitch, psrr and sfdr at IREF $(IREF_LOW), 39 runs two at a time, then the table"
	signoff sim benches/iref.toml ramp settle glitch psrr sfdr --corner $(IREF_LOW_CORNERS) --at iref=$(IREF_LOW) -j 2 \
	  --out $(IREF_LOW_OUT); \
	  $(PYTHON) scripts/iref_table.py benches/iref.toml $(IREF_LOW_OUT)/spec --corners $(IREF_LOW_CORNERS) --at iref=$(IREF_LOW)

# Randomization gain against the sigma of a unary cell, the row's 20 seeds at each sigma
SIGMA_OUT := build/signoff/randomization-sigma
UNARY_SIGMAS := 0.2,0.25,0.5,1,2
randomization-sigma: setup gds
	@echo "randomization-sigma: five spurs runs of about 3 minutes, two at a time, then the table and the plot"
	signoff sim benches/sweeps.toml spurs_sigma --corner tt --at unary_sigma_pct=$(UNARY_SIGMAS) -j 2 --out $(SIGMA_OUT)
	$(PYTHON) scripts/plot_randomization_sigma.py $(SIGMA_OUT)/spec --sigmas $(UNARY_SIGMAS)

# The model's SFDR and THD from 1 kHz to 1 MHz, RTC on and off, two mismatch samples at each corner
BAND_OUT := build/signoff/band
band: setup encoder gds
	@echo "band: six model runs of about 7 minutes of CPU, two at a time, about 20 minutes, then the table and the plot"
	signoff sim benches/band.toml band --corner tt,ss_cold,ff_hot --samples 2 -j 2 --out $(BAND_OUT)
	$(PYTHON) scripts/plot_band.py $(BAND_OUT)/spec

# The ramp at tt without mismatch, with the rails of both source blocks extracted with resistance
rails-ramp: setup gds
	@echo "rails-ramp: the 272 ramp points on the rails' 15,000 nodes, about 47 minutes of CPU, silent while ngspice runs"
	signoff sim benches/rails.toml ramp_rails --corner tt --out build/signoff/rails-ramp

# The whole circuit on a 128-cycle sine at tt against the model with parameters from the same netlists
dynamic-agreement: setup encoder gds
	@echo "dynamic-agreement: about 3 us of the whole circuit beside the model's parameter decks, 40 to 60 minutes of CPU"
	signoff sim benches/dynamic.toml dynamic --corner tt --samples 0 --out build/signoff/dynamic-agreement

# Every bench at the supply, temperature and passives crossings, recorded in the README
CROSSINGS := slow_cold_low_passives,slow_hot_low_supply,fast_hot_low_avdd,fast_cold_low_avdd,slow_cold_low_dvdd
CROSSINGS_OUT := build/signoff/crossings
crossings: setup encoder gds
	@echo "crossings: about 90 minutes of CPU, about 35 minutes on 4 cores"
	signoff sim benches/crossings.toml headroom --schematic --corner tt,ss_cold,ff_hot,$(CROSSINGS) --samples 0 -j 4 --out $(CROSSINGS_OUT)/headroom
	signoff sim benches/crossings.toml settle glitch skew psrr --corner $(CROSSINGS) --samples 0 -j 4 --out $(CROSSINGS_OUT)/short
	signoff sim benches/crossings.toml ramp binary --corner $(CROSSINGS) --samples 2 -j 4 --out $(CROSSINGS_OUT)/ramp
	signoff sim benches/crossings.toml full --corner fast_hot_low_avdd,fast_cold_low_avdd -j 2 --out $(CROSSINGS_OUT)/full

# Standby current at ff, 85 C, AVDD 1.98 V, DVDD 1.62 V, where a DVDD-high input would leak most
standby-crossing: setup encoder gds
	@echo "standby-crossing: one static transient of the whole circuit, under a minute"
	signoff sim benches/crossings.toml standby --corner fast_hot_low_dvdd --out build/signoff/standby-crossing

# The whole circuit through power-down and wake-up at ss_cold and ff_hot, two at a time
pd-corners: setup encoder gds
	@echo "pd-corners: two runs of about 10 minutes of CPU, silent while ngspice runs"
	signoff sim signoff/dac8.toml pd_full --corner ss_cold,ff_hot -j 2 --out build/signoff/pd-corners

# Place and route the encoder alone and print its violations and slacks
flow:
	bash logic/flow/run.sh build/flow

# Measure the drivers' latch closing at ss, AVDD 1.62 V, which sets the flow's output hold,
# on the row's extraction
latch-closing: setup gds
	@echo "latch-closing: the row's extraction, then two ngspice runs of about 1 minute"
	signoff extract signoff/switch_row.toml switch_row
	$(PYTHON) logic/flow/latch_closing.py --temp -20 --row build/extracted/switch_row.spice
	$(PYTHON) logic/flow/latch_closing.py --temp 85 --row build/extracted/switch_row.spice

# Output noise estimate by .noise at code 128 at the three corners, recorded in the datasheet
noise: setup gds
	@echo "noise: .noise at code 128 at tt, ss_cold and ff_hot, about 5 s of CPU each"
	signoff sim benches/noise.toml noise --corner tt,ss_cold,ff_hot -j 2

# Datasheet plots from the sign-off's run folders and the noise runs
plots: setup
	$(PYTHON) scripts/plot_datasheet.py build/signoff/dac8/spec build/signoff/dac8-noise.sim.noise/spec \
	  --only full linearity settle glitch noise
	$(PYTHON) scripts/plot_datasheet.py build/signoff/dac8/spec --only spectrum --corner tt

# Regenerate the gm/ID, mismatch and delay tables
tables:
	$(PYTHON) scripts/gmid_tables.py

# Regenerate the stimulus of the full and pd_full benches
stimulus:
	$(PYTHON) scripts/make_full_stimulus.py
	$(PYTHON) scripts/make_pd_stimulus.py

clean:
	rm -rf build

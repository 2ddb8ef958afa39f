# dac8 build and checks

PYTHON ?= python3
CONFIG := signoff/dac8.toml
export TMPDIR ?= /tmp

.PHONY: all setup full test signoff tables stimulus ramp-full psrr-transient clean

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
full: setup encoder
	signoff sim $(CONFIG) full --corner tt

# Unit tests of the measurements and the netlist writer, then the encoder bench
test: setup encoder
	$(PYTHON) -m pytest -q tests
	bash logic/run.sh

# Every check of the sign-off, as CI runs it
signoff: setup encoder
	signoff run $(CONFIG)

# Every code at every start position at tt, with mismatch samples 1 and 2, to check the
# ramp bench's composition
ramp-full: setup
	signoff sim benches/long.toml ramp_full --corner tt --samples 2

# Clocked 1 MHz ripple on AVDD and on DVDD at codes 128 and 255, tt, the four runs side by side
psrr-transient: setup encoder
	signoff sim benches/long.toml psrr_tran --corner tt --at psrr_code=128,255 --at rippled=1,2 -j 4

# Regenerate the gm/ID, mismatch and delay tables
tables:
	$(PYTHON) scripts/gmid_tables.py

# Regenerate the stimulus of the full bench
stimulus:
	$(PYTHON) scripts/make_full_stimulus.py

clean:
	rm -rf build

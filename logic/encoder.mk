# Encoder build rules

ENCODER_DIR := build/encoder
ENCODER_JSON := $(ENCODER_DIR)/rtc_encoder.json
ENCODER_SPICE := $(ENCODER_DIR)/rtc_encoder.spice
# Three clock stages keep 0.2 ns of hold margin at the drivers at ff, -20 C,
# DVDD 1.98 V, AVDD 1.62 V. Four input stages keep the hold time at the CLK pin
# at or below zero behind that clock insertion.
ENCODER_SPICE_FLAGS ?= --clock-stages 3 --input-stages 4

.PHONY: encoder logic

encoder: $(ENCODER_SPICE)

# Synthesize to kit cells
$(ENCODER_JSON): rtl/rtc_encoder.sv logic/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "encoder: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(ENCODER_DIR)
	TMPDIR=/tmp yosys -q -l $(ENCODER_DIR)/synth.log -c logic/synth.tcl

# Write the SPICE subcircuit
$(ENCODER_SPICE): $(ENCODER_JSON) scripts/gates_to_spice.py logic/encoder.mk
	@test -n "$(PDK_ROOT)" || { echo "encoder: PDK_ROOT is not set" >&2; exit 1; }
	python3 scripts/gates_to_spice.py $(ENCODER_JSON) -o $@ $(ENCODER_SPICE_FLAGS)

logic:
	bash logic/run.sh

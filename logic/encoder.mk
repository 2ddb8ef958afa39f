# Encoder build rules

ENCODER_DIR := build/encoder
ENCODER_FLOW := $(ENCODER_DIR)/flow
ENCODER_SPICE := $(ENCODER_DIR)/rtc_encoder.spice
ENCODER_SOURCES := rtl/rtc_encoder.sv $(wildcard logic/flow/*.mk logic/flow/*.sdc logic/flow/*.tcl) \
  logic/flow/run.sh logic/flow/flow_report.py scripts/gates_to_spice.py logic/encoder.mk

.PHONY: encoder logic

encoder: $(ENCODER_SPICE)

# Place and route, then write the routed netlist as a SPICE subcircuit
$(ENCODER_SPICE): $(ENCODER_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "encoder: PDK_ROOT is not set" >&2; exit 1; }
	@echo "encoder: the OpenROAD flow on two threads, about 2 minutes"
	bash logic/flow/run.sh $(ENCODER_FLOW)
	cp $(ENCODER_FLOW)/rtc_encoder.spice $@

logic:
	bash logic/run.sh

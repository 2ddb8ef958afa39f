# Layout build rules

PYTHON ?= python3

.PHONY: gds

gds: setup build/gds/unary_array.gds build/gds/binary_sources.gds build/gds/switch_row.gds

# Draw the unary array
build/gds/unary_array.gds: layout/unary_array.py python/dac8/gradient.py
	$(PYTHON) layout/unary_array.py --out $@

# Draw the binary sources from the array's unit cell
build/gds/binary_sources.gds: layout/binary_sources.py layout/unary_array.py python/dac8/gradient.py python/dac8/binary.py
	$(PYTHON) layout/binary_sources.py --out $@

# Draw the switching row over both source blocks
build/gds/switch_row.gds: layout/switch_row.py layout/binary_sources.py layout/unary_array.py python/dac8/gradient.py python/dac8/binary.py
	$(PYTHON) layout/switch_row.py --out $@

# Resistance of AVSS in the source blocks and the unit current errors that it causes
RAILS_CELLS ?= unary_array binary_sources
RAILS_UNARY_GDS ?= build/gds/unary_array.gds
RAILS_BINARY_GDS ?= build/gds/binary_sources.gds
RAILS_OUT ?= build/rails
rails_gds_unary_array = $(RAILS_UNARY_GDS)
rails_gds_binary_sources = $(RAILS_BINARY_GDS)

.PHONY: rails
rails: setup $(foreach cell,$(RAILS_CELLS),$(rails_gds_$(cell)))
	@echo "rails: Magic's resistance extraction of AVSS in $(RAILS_CELLS) and its solve, a few seconds a block"
	$(PYTHON) scripts/rails.py --out $(RAILS_OUT) $(foreach cell,$(RAILS_CELLS),--block $(cell)=$(rails_gds_$(cell)))

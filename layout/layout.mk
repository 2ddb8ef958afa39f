# Layout build rules

PYTHON ?= python3

.PHONY: gds

gds: setup build/gds/unary_array.gds

# Draw the unary array
build/gds/unary_array.gds: layout/unary_array.py python/dac8/gradient.py
	$(PYTHON) layout/unary_array.py --out $@

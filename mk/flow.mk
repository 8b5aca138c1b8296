# STOCK FLOW OF TRIM_REG, outside sign-off

.PHONY: flow

flow:
	$(PYTHON) -m benches.flow build/flow

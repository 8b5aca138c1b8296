# BUKAF build, tests and sign-off
include mk/tables.mk
include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/rejection.mk
include mk/samples.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# PROJECT PYTHON
# The venv goes first on the exported PATH, so that the benches which signoff starts as
# python3 run in it too. Setup makes it from the python3 that was first on PATH before.
VENV := $(CURDIR)/build/venv
HOST_PATH := $(PATH)
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all setup test signoff ci check-gates crossings clean

all: tables plots check-gates gds model

# APT AND PIP PACKAGES
setup:
	apt-get update -qq
	apt-get install -y -qq make rsync python3-venv
	test -x $(PYTHON) || PATH='$(HOST_PATH)' python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q pytest matplotlib numpy gdstk klayout

# GATE NETLIST, rebuilt from the RTL and compared with the committed one
check-gates: build/rtl/trim_reg.spice
	diff -u circuits/trim_reg.spice build/rtl/trim_reg.spice

build/rtl/trim_reg.spice: $(TRIM_REG_SYNTH) scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $< -o $@

test:
	$(PYTHON) -m pytest -q

# The leaf configurations run beside the whole macro's at the lowest priority, so that they
# take the cores that its spec check leaves idle while its last system runs finish; each is
# still run whole, its log is printed when all are done, and any failure fails the target.
LEAF_CONFIGS := $(filter-out signoff/bukaf.toml,$(CONFIGS))

signoff:
	@mkdir -p build; pids=""; \
	for config in $(LEAF_CONFIGS); do \
	  nice -n 19 signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; echo "signoff run signoff/bukaf.toml"; \
	signoff run signoff/bukaf.toml | tee build/signoff-bukaf.log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(LEAF_CONFIGS); do \
	  echo "signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	cat signoff/pending; exit $$status

ci: all test layout-rules extraction-figures signoff

# CROSSINGS, outside CI: the shortest bench of each block beyond the sign-off corners
crossings: all
	$(PYTHON) scripts/crossings.py

# The venv is kept, so that a clean build needs no new downloads
clean:
	rm -rf $(filter-out $(VENV),$(abspath $(wildcard build/*)))

# SUPPLY AND COMMON-MODE REJECTION AND OFFSET, outside CI: mismatch samples at every corner,
# their median and worst sample a figure in build/rejection/table.md for the datasheet
REJECTION_CONFIG ?= signoff/bukaf.toml
REJECTION_CORNERS ?= tt,slow_cold,fast_hot
REJECTION_SAMPLES ?= 8
REJECTION_JOBS ?= 6
REJECTION_DIR := build/rejection
REJECTION_SIM = signoff sim $(REJECTION_CONFIG) rejection --corner $(REJECTION_CORNERS) \
  --samples $(REJECTION_SAMPLES) -j $(REJECTION_JOBS) --out $(REJECTION_DIR)/runs

.PHONY: rejection

rejection: all
	mkdir -p $(REJECTION_DIR)
	$(REJECTION_SIM) | tee $(REJECTION_DIR)/signoff.log
	$(PYTHON) -m benches.rejection table $(REJECTION_DIR)/runs/spec/rejection \
	  --log $(REJECTION_DIR)/signoff.log --command "$(REJECTION_SIM)" -o $(REJECTION_DIR)/table.md

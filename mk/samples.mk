# TRIM OVER MISMATCH SAMPLES, outside CI: the response bench's fixed-seed samples at one corner
# (CI runs the slow_cold samples for trim_yield), their codes in build/samples/CORNER.md
SAMPLES_CONFIG ?= signoff/bukaf.toml
SAMPLES_CORNER ?= fast_hot
SAMPLES_COUNT ?= 30
SAMPLES_JOBS ?= 6
SAMPLES_DIR := build/samples
SAMPLES_SIM = signoff sim $(SAMPLES_CONFIG) response --corner $(SAMPLES_CORNER) \
  --samples $(SAMPLES_COUNT) -j $(SAMPLES_JOBS) --out $(SAMPLES_DIR)/$(SAMPLES_CORNER)

.PHONY: trim-samples

trim-samples: all
	mkdir -p $(SAMPLES_DIR)
	$(SAMPLES_SIM) | tee $(SAMPLES_DIR)/$(SAMPLES_CORNER).log
	$(PYTHON) scripts/trim_samples.py $(SAMPLES_DIR)/$(SAMPLES_CORNER) --corner $(SAMPLES_CORNER) \
	  --samples $(SAMPLES_COUNT) --command "$(SAMPLES_SIM)" -o $(SAMPLES_DIR)/$(SAMPLES_CORNER).md

# LOCK SPREAD, outside CI: the drawn bias core's own bias bench over fixed-seed samples, with a
# probe cell that has no mismatch, so the spread is that of the lock alone
LOCK_CORNERS ?= tt,slow_cold,fast_hot
LOCK_SAMPLES ?= 40
LOCK_DIR := build/lock
LOCK_SIM = signoff sim signoff/bias_core.toml bias --corner $(LOCK_CORNERS) --samples $(LOCK_SAMPLES) \
  -j $(SAMPLES_JOBS) --out $(LOCK_DIR)/runs

.PHONY: lock-sigma

lock-sigma: all
	mkdir -p $(LOCK_DIR)
	$(LOCK_SIM) | tee $(LOCK_DIR)/signoff.log
	$(PYTHON) scripts/lock_sigma.py $(LOCK_DIR)/runs --corners $(LOCK_CORNERS) --samples $(LOCK_SAMPLES) \
	  --command "$(LOCK_SIM)" -o $(LOCK_DIR)/table.md

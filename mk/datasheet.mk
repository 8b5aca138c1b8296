# DATASHEET PLOTS, outside CI: the response and noise at the three corners from sign-off runs,
# and the model's curves from its long records (make model-records at every corner first)
DATASHEET_RUNS := build/datasheet

.PHONY: datasheet-runs datasheet-plots

datasheet-runs: all
	signoff sim signoff/bukaf.toml response noise --corner tt,slow_cold,fast_hot --samples 0 -j 6 \
	  --out $(DATASHEET_RUNS)

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS)/spec --records build/records/model \
	  -o doc/plots

# LAYOUT OF THE TWO BIQUADS, THE TEST BUFFER AND THE BIAS CORE
SECTIONS := biquad_lq biquad_hq
LEAVES := $(SECTIONS) test_buffer bias_core
LAYOUT_GDS := $(LEAVES:%=build/gds/%.gds)
LVS_NETLIST := $(LEAVES:%=build/lvs/%.spice)
PEX_NETLIST := $(LEAVES:%=build/pex/%.spice)
LVS_CELLS := circuits/gm_cell.spice circuits/cm_slave.spice

.PHONY: gds layout-rules

gds: $(LAYOUT_GDS) $(LVS_NETLIST) $(PEX_NETLIST)

build/gds/%.gds: layout/%.py layout/sections.py layout/draw.py scripts/cap_units.py
	$(PYTHON) layout/$*.py $@

build/gds/test_buffer.gds: layout/test_buffer.py layout/draw.py
	$(PYTHON) layout/test_buffer.py $@

build/gds/bias_core.gds: layout/bias_core.py layout/bias_parts.py layout/sections.py layout/draw.py
	$(PYTHON) layout/bias_core.py $@

# Magic's extraction through sign-off, with the drawn wells' capacitance added. The extraction
# runs on a copy of the configuration without its extracted key, which names this very file.
build/pex/%.spice: build/gds/%.gds build/lvs/%.spice scripts/well_loads.py signoff/%.toml
	mkdir -p $(@D)
	sed '/^extracted = /d' signoff/$*.toml > $(@D)/$*_magic.toml
	signoff extract $(@D)/$*_magic.toml $*
	$(PYTHON) scripts/well_loads.py build/extracted/$*.spice build/gds/$*.wells.csv --cell $* -o $@

# The bias core is mostly unit devices in parallel, each of which Magic writes on its own, and
# simulating them one by one made the macro's benches 40 % slower, so they are merged first.
build/pex/bias_core.spice: build/gds/bias_core.gds build/lvs/bias_core.spice scripts/well_loads.py \
  scripts/parallel_devices.py signoff/bias_core.toml
	mkdir -p $(@D)
	sed '/^extracted = /d' signoff/bias_core.toml > $(@D)/bias_core_magic.toml
	signoff extract $(@D)/bias_core_magic.toml bias_core
	$(PYTHON) scripts/parallel_devices.py build/extracted/bias_core.spice --cell bias_core \
	  -o $(@D)/bias_core_merged.spice
	$(PYTHON) scripts/well_loads.py $(@D)/bias_core_merged.spice build/gds/bias_core.wells.csv \
	  --cell bias_core -o $@

# The n-well estimates of gm_cell and cm_slave are kit cparasitic instances, which LVS takes for
# ideal capacitors, so the netlist that the layout is compared with leaves them out.
build/lvs/%.spice: circuits/%.spice $(LVS_CELLS)
	mkdir -p $(@D)
	awk 'tolower($$4) != "cparasitic"' $^ > $@

BIAS_CORE_CELLS := circuits/bias_dac.spice circuits/cmfb_master.spice circuits/vcm_ref.spice \
  circuits/error_amp.spice

# the bias core's n-well and wire estimates are cparasitic instances too
build/lvs/bias_core.spice: circuits/bias_core.spice $(BIAS_CORE_CELLS)
	mkdir -p $(@D)
	awk 'tolower($$4) != "cparasitic"' $^ > $@

# the test buffer holds no n-well estimate and no child cell
build/lvs/test_buffer.spice: circuits/test_buffer.spice
	mkdir -p $(@D)
	cp $< $@

layout-rules: $(LAYOUT_GDS)
	for gds in $^; do $(PYTHON) scripts/layout_rules.py $$gds || exit 1; done

# LAYOUT PLOTS for the README and the datasheet, committed, so outside CI
.PHONY: layout-plots

layout-plots: $(LAYOUT_GDS)
	for cell in $(LEAVES); do \
	  $(PYTHON) scripts/layout_plot.py build/gds/$$cell.gds -o doc/plots/$${cell}_layout.png || exit 1; \
	done

# EXTRACTION FIGURES of every drawn leaf: coupling between pairs, p/m balance, p/m supply coupling
.PHONY: extraction-figures

extraction-figures: $(PEX_NETLIST)
	for cell in $(SECTIONS); do $(PYTHON) scripts/extraction_figures.py build/pex/$$cell.spice --cell $$cell || exit 1; done
	$(PYTHON) scripts/extraction_figures.py build/pex/test_buffer.spice --cell test_buffer \
	  --pairs inp/inm,outp/outm --supplies vdd_test,vss

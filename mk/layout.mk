# LAYOUT OF THE HIGH-Q BIQUAD
LAYOUT_GDS := build/gds/biquad_hq.gds
LVS_NETLIST := build/lvs/biquad_hq.spice
LVS_SOURCES := circuits/biquad_hq.spice circuits/gm_cell.spice circuits/cm_slave.spice
PEX_NETLIST := build/pex/biquad_hq.spice

.PHONY: gds layout-rules

gds: $(LAYOUT_GDS) $(LVS_NETLIST) $(PEX_NETLIST)

$(LAYOUT_GDS): layout/biquad_hq.py
	$(PYTHON) layout/biquad_hq.py $@

# Magic's extraction through sign-off, with the drawn wells' capacitance added. The extraction
# runs on a copy of the configuration without its extracted key, which names this very file.
$(PEX_NETLIST): $(LAYOUT_GDS) $(LVS_NETLIST) scripts/well_loads.py signoff/biquad_hq.toml
	mkdir -p $(@D)
	sed '/^extracted = /d' signoff/biquad_hq.toml > $(@D)/biquad_hq_magic.toml
	signoff extract $(@D)/biquad_hq_magic.toml biquad_hq
	$(PYTHON) scripts/well_loads.py build/extracted/biquad_hq.spice $(LAYOUT_GDS:.gds=.wells.csv) \
	  --cell biquad_hq -o $@

# The n-well estimates of gm_cell and cm_slave are kit cparasitic instances, which LVS takes for
# ideal capacitors, so the netlist that the layout is compared with leaves them out.
$(LVS_NETLIST): $(LVS_SOURCES)
	mkdir -p $(@D)
	awk 'tolower($$4) != "cparasitic"' $^ > $@

layout-rules: $(LAYOUT_GDS)
	$(PYTHON) scripts/layout_rules.py $<

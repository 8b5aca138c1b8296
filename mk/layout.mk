# LAYOUT OF THE HIGH-Q BIQUAD
LAYOUT_GDS := build/gds/biquad_hq.gds
LVS_NETLIST := build/lvs/biquad_hq.spice
LVS_SOURCES := circuits/biquad_hq.spice circuits/gm_cell.spice circuits/cm_slave.spice

.PHONY: gds layout-rules

gds: $(LAYOUT_GDS) $(LVS_NETLIST)

$(LAYOUT_GDS): layout/biquad_hq.py
	$(PYTHON) layout/biquad_hq.py $@

# The n-well estimates of gm_cell and cm_slave are kit cparasitic instances, which LVS takes for
# ideal capacitors, so the netlist that the layout is compared with leaves them out.
$(LVS_NETLIST): $(LVS_SOURCES)
	mkdir -p $(@D)
	awk 'tolower($$4) != "cparasitic"' $^ > $@

layout-rules: $(LAYOUT_GDS)
	$(PYTHON) scripts/layout_rules.py $<

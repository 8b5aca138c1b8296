# GM/ID TABLES
TABLE_DEVICES := nmos pmos
TABLE_CORNERS := tt ss ff
TABLE_TEMPS := 0 27 70
TABLE_CSV := $(foreach d,$(TABLE_DEVICES),$(foreach c,$(TABLE_CORNERS),$(foreach t,$(TABLE_TEMPS),build/tables/$(d)_$(c)_$(t).csv)))
TABLE_PLOTS := gmbid_pmos.png gmid_nmos.png

.PHONY: tables plots

tables: $(TABLE_CSV)

# One run writes every table and both plots
$(TABLE_CSV) $(addprefix build/plots/,$(TABLE_PLOTS)) &: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --tables build/tables --plots build/plots

plots: $(addprefix doc/plots/,$(TABLE_PLOTS))

doc/plots/%.png: build/plots/%.png
	cp $< $@

# LOGIC SYNTHESIS AND GATE NETLIST

TRIM_REG_SYNTH := build/rtl/trim_reg.synth.v
TRIM_REG_GATES := circuits/trim_reg.spice

.PHONY: synth gates

synth: $(TRIM_REG_SYNTH)

gates: $(TRIM_REG_GATES)

$(TRIM_REG_SYNTH): rtl/trim_reg.sv scripts/synth_trim_reg.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/rtl/trim_reg.synth.log -c scripts/synth_trim_reg.tcl

$(TRIM_REG_GATES): $(TRIM_REG_SYNTH) scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $< -o $@

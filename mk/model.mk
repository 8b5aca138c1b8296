# MODEL
# OpenVAF compiles the Verilog-A model of both biquads for ngspice's osdi loader
MODEL_SOURCE := model/bukaf.va
MODEL_OSDI := build/model/bukaf.osdi
MODEL_RECORD_CORNERS ?= tt

.PHONY: model model-records

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_SOURCE)
	mkdir -p $(dir $@)
	openvaf $< -o $@

# LONG RECORDS, outside CI: every code, HD3 against amplitude and the cutoff against temperature,
# written to doc/records/model_*.md with their data in build/records/model/
model-records: all $(MODEL_OSDI)
	$(PYTHON) -m scripts.model_records --corner $(MODEL_RECORD_CORNERS)

# behavioural model: Verilog-A compiled by OpenVAF for ngspice

MODEL_OSDI := build/model/vga_model.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/vga_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

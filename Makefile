BUILD := build
IVERILOG := iverilog -g2012
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl synth sim test pytest signoff clean

all: rtl synth

rtl: $(BUILD)/trim_sar.vvp

# d_cosim runs the vector wrapper as the top level
$(BUILD)/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -s trim_sar_cosim -o $@ $^

# synthesis check of the trim logic, kept apart from the OpenROAD flow
synth: $(BUILD)/trim_sar.synth.v

$(BUILD)/trim_sar.synth.v: rtl/trim_sar.sv
	mkdir -p $(BUILD)
	yosys -q -p "read_slang $<; synth -top trim_sar; check -assert; write_verilog -noattr $@"

sim: rtl
	signoff sim signoff/slicer.toml decode --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

BUILD := build
IVERILOG := iverilog -g2012
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl synth layout sim test pytest signoff crossings datasheet datasheet-doc clean

all: rtl synth layout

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

# drawn blocks, kit PCells placed by one KLayout script each
LAYOUTS := conveyor normalizer
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# the scripts read their block's schematic for devices and nets
$(BUILD)/layout/%.gds: layout/%.py circuits/%.spice
	mkdir -p $(BUILD)/layout
	klayout -zz -r $< -rd output=$@

sim: rtl layout
	signoff sim signoff/slicer.toml decode --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest benches once at the crossings of the supply, temperature and passive
# ranges, outside CI; the logs land in build/crossings
CROSSINGS := slow ff_low ss_bcs ff_wcs
CROSSING_BENCHES := crossings:conveyor_op crossings:hold_loop crossings:conveyor_loop \
	crossings:conveyor_startup crossings:tracker_loop crossings:normalizer_op \
	crossings:comparator_loop crossings:comparator_decision crossings:dac_steps \
	crossings:startup conveyor:conveyor_copy normalizer:normalizer_point

crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do for item in $(CROSSING_BENCHES); do echo $$corner $$item; done; done | \
		xargs -P $$(nproc) -n 2 sh -c 'config=$${1%%:*}; bench=$${1#*:}; \
			signoff sim signoff/crossings/$$config.toml $$bench --corner $$0 \
			--out $(BUILD)/crossings/$$bench-$$0 > $(BUILD)/crossings/$$bench-$$0.log 2>&1; \
			echo "$$bench $$0: exit $$?"'

# datasheet measurements beside the rows, outside CI; the logs land in build/datasheet
DATASHEET_RUNS := hysteresis:tt hysteresis:slow hysteresis:fast blocks:tt blocks:slow blocks:fast \
	noise:tt recovery:tt:ienv=20n recovery:tt:ienv=200n,ratio=0.1 \
	devices:tt devices:slow devices:fast leakage:tt leakage:fast

datasheet: rtl layout
	mkdir -p $(BUILD)/datasheet
	for item in $(DATASHEET_RUNS); do echo $$item; done | \
		xargs -P $$(nproc) -n 1 sh -c 'bench=$$(echo $$0 | cut -d: -f1); corner=$$(echo $$0 | cut -d: -f2); \
			at=$$(echo $$0 | cut -s -d: -f3); name=$$(echo $$0 | tr ":=," "---"); \
			flags=""; [ -n "$$at" ] && for pair in $$(echo $$at | tr "," " "); do flags="$$flags --at $$pair"; done; \
			case $$bench in devices|leakage) flags="$$flags --schematic";; esac; \
			signoff sim signoff/datasheet/datasheet.toml $$bench --corner $$corner $$flags \
			--out $(BUILD)/datasheet/$$name > $(BUILD)/datasheet/$$name.log 2>&1; \
			echo "$$name: exit $$?"'

# the datasheet's row table and curves, generated from the last `make signoff` in build/signoff
RUN_NAME ?= signoff run of commit $(shell git rev-parse --short HEAD)

datasheet-doc:
	python3 scripts/datasheet_rows.py --run "$(RUN_NAME)" --out doc/datasheet_rows.rst \
		$(BUILD)/signoff/slicer $(BUILD)/signoff/conveyor $(BUILD)/signoff/normalizer
	python3 scripts/plot_datasheet.py $(BUILD)/signoff/slicer --doc doc

clean:
	rm -rf $(BUILD)

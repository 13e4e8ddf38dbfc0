PYTHON ?= python3
BUILD  := build

COSIM  := $(BUILD)/cosim/sar_control.vvp
MAPPED := $(BUILD)/logic/sar_control_mapped.spice
BLOCKS := $(BUILD)/gds/comparator.gds $(BUILD)/gds/sampler.gds $(BUILD)/gds/cdac.gds \
    $(BUILD)/gds/cdac_driver.gds
LAYOUTS := $(BLOCKS) $(BUILD)/gds/sar_core.gds $(BUILD)/extract/sampler.spice \
    $(BUILD)/extract/cdac.spice $(BUILD)/extract/sar_core.spice
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= $(PYTHON)
STDLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)

SWEEP  := $(BUILD)/sweep
JOBS   ?= 4

.PHONY: all test pytest signoff sweep crossings overrange datasheet sampler-lvs sar_core-lvs picture flow flow-picture clean

all: $(COSIM) $(MAPPED) $(LAYOUTS)

$(COSIM): rtl/sar_control.sv benches/cosim/sar_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(MAPPED): rtl/sar_control.sv scripts/map_logic.tcl
	mkdir -p $(dir $@)
	STDLIB=$(STDLIB) OUTPUT=$@ TMPDIR=/tmp yosys -q -c scripts/map_logic.tcl

# One KLayout script a drawn block
$(BUILD)/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) OUTPUT=$@ $(PYTHON_EXE) layout/$*.py

# The core places the four blocks as they are drawn
$(BUILD)/gds/sar_core.gds: $(BLOCKS)

# The netlists that the whole converter simulates. Magic cannot extract the
# sampler's isolbox, the CDAC's units are merged a bit at a time, and every
# wiring capacitor follows the kit's cap corner.
$(BUILD)/extract/%.spice: $(BUILD)/gds/%.gds layout/extract.py circuits/%.spice
	LAYOUT=$< OUTPUT=$@ $(PYTHON) layout/extract.py $*

# Stands in for signoff's LVS of the sampler, which refuses the isolbox: the
# transistors and capacitors that Magic extracts against the schematic
sampler-lvs: $(BUILD)/extract/sampler.spice
	grep -v '^C' $< > $(BUILD)/extract/sampler_devices.spice
	sed 's/\$$.*//' circuits/sampler.spice > $(BUILD)/extract/sampler_schematic.spice
	cd $(BUILD)/extract && netgen -batch lvs "sampler_devices.spice sampler" \
	    "sampler_schematic.spice sampler" $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
	    sampler_lvs.out > sampler_lvs.log
	grep -q 'Circuits match uniquely' $(BUILD)/extract/sampler_lvs.out

# The same for the whole core, against the schematics of its blocks and the
# kit's buffer, with the merged CDAC units (layout/lvs_netlists.py)
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORE_SCHEMATICS := circuits/sar_core.spice circuits/sampler.spice circuits/cdac.spice \
    circuits/cdac_driver.spice circuits/comparator.spice $(STDCELL_SPICE)
sar_core-lvs: $(BUILD)/extract/sar_core.spice layout/lvs_netlists.py
	rm -f $(BUILD)/extract/sar_core_lvs.out
	$(PYTHON) layout/lvs_netlists.py $< $(BUILD)/extract/sar_core_devices.spice \
	    $(BUILD)/extract/sar_core_schematic.spice $(CORE_SCHEMATICS)
	cd $(BUILD)/extract && netgen -batch lvs "sar_core_devices.spice sar_core" \
	    "sar_core_schematic.spice sar_core" $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
	    sar_core_lvs.out > sar_core_lvs.log
	@grep -q 'Circuits match uniquely' $(BUILD)/extract/sar_core_lvs.out || \
	    { echo "sar_core-lvs: the core's layout does not match its schematic ($(BUILD)/extract/sar_core_lvs.out)"; exit 1; }
	@echo "sar_core-lvs: $$(grep -m1 'Number of devices' $(BUILD)/extract/sar_core_lvs.out | tr -s ' ' | cut -d'|' -f1), match"

picture: $(BLOCKS) $(BUILD)/gds/sar_core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT=$(BUILD)/gds/comparator.gds OUTPUT=doc/comparator_layout.png \
	    $(PYTHON_EXE) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT=$(BUILD)/gds/sampler.gds OUTPUT=doc/sampler_layout.png \
	    $(PYTHON_EXE) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT=$(BUILD)/gds/cdac.gds OUTPUT=doc/cdac_layout.png \
	    $(PYTHON_EXE) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT=$(BUILD)/gds/cdac_driver.gds OUTPUT=doc/cdac_driver_layout.png \
	    $(PYTHON_EXE) layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT=$(BUILD)/gds/sar_core.gds OUTPUT=doc/sar_core_layout.png \
	    $(PYTHON_EXE) layout/png.py

# The conversion control through the OpenROAD flow, as signoff runs it
flow:
	bash flow/run.sh

flow-picture: flow
	bash flow/picture.sh

test: all pytest sampler-lvs sar_core-lvs signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The whole converter takes most of the cores and sets the length of the run,
# so the block configurations run one after another beside it.
MAIN_CONFIG := signoff/millivolt_iq_sar.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(CONFIGS))
MAIN_JOBS ?= 6
BLOCK_JOBS ?= 2

signoff: all
	mkdir -p $(BUILD)
	@[ -f $(MAIN_CONFIG) ] || { echo "$(MAIN_CONFIG) is missing"; exit 1; }
	@signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG) > $(BUILD)/signoff-millivolt_iq_sar.log 2>&1 & main=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run -j $(BLOCK_JOBS) $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1; \
	done; \
	wait $$main; \
	status=0; \
	for config in $(MAIN_CONFIG) $(BLOCK_CONFIGS); do \
	    log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

# Recorded outside CI. Every run is kept in doc/sweeps.rst, failures too.
sweep: all
	rm -rf $(SWEEP) && mkdir -p $(SWEEP)
	for corner in tt slow; do \
	    signoff sim signoff/millivolt_iq_sar.toml adc --corner $$corner --samples 10 -j $(JOBS) \
	        --out $(SWEEP)/$${corner}_mismatch > $(SWEEP)/$${corner}_mismatch.log 2>&1 & \
	done; wait
	while read name re ri cm phase; do \
	    sed -e "s/^\.param re=.*/.param re=$$re ri=$$ri cm=$$cm/" -e "s/phi_exc=-37/phi_exc=$$phase/" \
	        benches/adc.sp > $(SWEEP)/adc_$$name.sp; \
	    signoff sim -D adc_deck=$(SWEEP)/adc_$$name.sp signoff/millivolt_iq_sar.toml adc --corner tt \
	        --samples 0 --out $(SWEEP)/$$name > $(SWEEP)/$$name.log 2>&1 & \
	done < benches/sweep_tissues.txt; wait
	$(PYTHON) scripts/sweep_table.py $(SWEEP) benches/sweep_tissues.txt \
	    $$(git rev-parse --short HEAD 2>/dev/null) > doc/sweeps.rst

# Tissue inputs of +3 and +6 dBFS at fast, outside CI (doc/overrange.rst)
OVERRANGE := $(BUILD)/overrange
overrange: all
	rm -rf $(OVERRANGE) && mkdir -p $(OVERRANGE)
	for level in 3 6; do \
	    current=$$($(PYTHON) -c "print(1.98e-3 * 10 ** (($$level + 3) / 20))"); \
	    sed "s/i_exc=1.98m/i_exc=$$current/" benches/adc.sp > $(OVERRANGE)/adc_plus$$level.sp; \
	    signoff sim -D adc_deck=$(OVERRANGE)/adc_plus$$level.sp signoff/millivolt_iq_sar.toml agreement \
	        --corner fast --samples 0 --out $(OVERRANGE)/plus$$level > $(OVERRANGE)/plus$$level.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/overrange_table.py $(OVERRANGE) $$(git rev-parse --short HEAD 2>/dev/null) > doc/overrange.rst

# Plots and results table of doc/datasheet.rst from a whole signoff run
RUN ?= $(error give RUN, the run that made build/signoff/millivolt_iq_sar, in words)
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/millivolt_iq_sar doc
	$(PYTHON) scripts/datasheet_table.py $(BUILD)/signoff/millivolt_iq_sar/spec/values.csv "$(RUN)" \
	    doc/datasheet_results.rst
	$(PYTHON) scripts/datasheet_model.py $(BUILD)/signoff/millivolt_iq_sar "$(RUN)" doc/datasheet_model.rst

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	rm -rf $(BUILD)/crossings
	-signoff sim crossings/crossings.toml feedthrough thd droop comparator -j $(JOBS) \
	    --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	$(PYTHON) scripts/crossings_table.py crossings/crossings.toml $(BUILD)/crossings \
	    $$(git rev-parse --short HEAD 2>/dev/null) > doc/crossings.rst

clean:
	rm -rf $(BUILD)

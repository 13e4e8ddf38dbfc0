PYTHON ?= python3
BUILD  := build

COSIM  := $(BUILD)/cosim/sar_control.vvp
MAPPED := $(BUILD)/logic/sar_control_mapped.spice
STDLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all test pytest signoff clean

all: $(COSIM) $(MAPPED)

$(COSIM): rtl/sar_control.sv benches/cosim/sar_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(MAPPED): rtl/sar_control.sv scripts/map_logic.tcl
	mkdir -p $(dir $@)
	STDLIB=$(STDLIB) OUTPUT=$@ TMPDIR=/tmp yosys -q -c scripts/map_logic.tcl

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	mkdir -p $(BUILD)
	@status=0; count=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    count=$$((count + 1)); \
	    signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	[ $$count -gt 0 ] || { echo "no configuration in signoff/"; status=1; }; \
	exit $$status

clean:
	rm -rf $(BUILD)

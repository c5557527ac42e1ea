# ============================================================================
# Makefile  build, calibration run and tests of olobias-trim
# ============================================================================
CONFIG   := signoff/olobias_trim.toml
BUILD    := build
IVERILOG := iverilog -g2012 -Wall

.PHONY: all cal test test-measure test-figures test-sequencer test-cosim clean

all: $(BUILD)/sequencer.vvp

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -s sequencer_tb -o $@ $^

$(BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Calibration at typical
# ----------------------------------------------------------------------------
cal: all
	signoff sim $(CONFIG) cal --corner typical

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test-measure:
	tclsh tests/test_measure.tcl

test-figures:
	tclsh tests/test_figures.tcl

test-sequencer: $(BUILD)/sequencer_tb.vvp
	vvp -n $<

# The smoke deck reads a copy of the harness with the project root filled in.
test-cosim: $(BUILD)/sequencer.vvp
	mkdir -p $(BUILD)/smoke
	sed "s|\$$ROOT|$(CURDIR)|g" benches/harness.sp > $(BUILD)/smoke/harness.sp
	cp tests/cases/cosim_smoke.sp $(BUILD)/smoke/
	cd $(BUILD)/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1; status=$$?; \
	    grep -E "done_cycles|code =|cosim_smoke:" cosim_smoke.log; \
	    test $$status -eq 0 && grep -q "cosim_smoke: pass" cosim_smoke.log

test: all test-measure test-figures test-sequencer test-cosim
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

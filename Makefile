# ============================================================================
# Makefile  build, calibration run and tests of olobias-trim
# ============================================================================
CONFIG   := signoff/olobias_trim.toml
BUILD    := build
IVERILOG := iverilog -g2012 -Wall

.PHONY: all cal test test-measure test-figures test-sequencer clean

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

test: all test-measure test-figures test-sequencer
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ============================================================================
# Makefile  build, calibration run and tests of olobias-trim
# ============================================================================
CONFIG   := signoff/olobias_trim.toml
BUILD    := build
IVERILOG := iverilog -g2012 -Wall
PYTHON   := $(or $(PYTHON_EXE),python3)

.PHONY: all cal flow layout implants extracted pictures plots test test-implants test-measure test-cal-table test-merge test-figures test-trial-charge test-states test-model test-logic test-flow \
        test-signoff-all test-sequencer test-cosim \
        test-population crossings saturation mismatch-typical mismatch-corners population population-typical population-corners base-sweep clean

all: $(BUILD)/sequencer.vvp $(BUILD)/model_codes.vvp $(BUILD)/model_mismatch.vvp extracted

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -s sequencer_tb -o $@ $^

# ----------------------------------------------------------------------------
# Model benches
# ----------------------------------------------------------------------------
MODEL := model/olobias_ip.sv model/olobias_model.sv rtl/sequencer.sv

$(BUILD)/model_codes.vvp: $(MODEL) model/codes_tb.sv | $(BUILD)
	$(IVERILOG) -s codes_tb -o $@ $^

$(BUILD)/model_mismatch.vvp: $(MODEL) model/mismatch_tb.sv | $(BUILD)
	$(IVERILOG) -s mismatch_tb -o $@ $^

$(BUILD):
	mkdir -p $@

# A nominal model run at typical gives the figures about which the mismatch
# study is run again over the base's gate area and a common base offset.
# VIEW=--schematic runs the schematics of the drawn blocks.
base-sweep: $(BUILD)/sequencer.vvp $(BUILD)/model_codes.vvp $(BUILD)/model_mismatch.vvp
	signoff sim $(CONFIG) model --corner typical --samples 0 $(VIEW) --out $(BUILD)/base_sweep/run
	tclsh scripts/model.tcl sweep $(BUILD)/base_sweep/run/spec/model/typical $(BUILD)/base_sweep/table.txt

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := dist_mirror trim_array

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# Each script draws its cell in the current folder and writes CELL.gds there.
# Magic exits with 0 after an error in the script, so the old GDS is removed
# first and a missing one fails with the script's error.
$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	test -s $@ || { grep -i error $(BUILD)/layout/$*.log; exit 1; }

# The kit's KLayout deck has no rule on the implants' enclosure of
# diffusion and tap (psd.5a, nsd.5a), so the drawn blocks are held to it
# here, with KLayout's Python module.
implants: layout
	for cell in $(DRAWN); do $(PYTHON) scripts/implants.py $(BUILD)/layout/$$cell.gds || exit 1; done

# Magic's extraction has one device a finger. The merged netlist, which the
# drawn blocks' configurations name, has one device a schematic device.
extracted: $(DRAWN:%=$(BUILD)/merged/%.spice)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds signoff/%.toml scripts/merge_fingers.tcl
	signoff extract signoff/$*.toml -D merged= --to $(BUILD)/extracted $*
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

# Committed pictures of the drawn blocks
pictures: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# Datasheet plots from a nominal run at typical and the draws that
# mismatch-typical leaves in build/mismatch_typical. gnuplot draws them.
plots: all
	signoff sim $(CONFIG) cal hold model psrr --corner typical --samples 0 --out $(BUILD)/plots_run
	tclsh scripts/plots.tcl $(BUILD)/plots_run $(BUILD)/mismatch_typical doc/plots

# ----------------------------------------------------------------------------
# Sequencer layout
# ----------------------------------------------------------------------------
# The stock OpenROAD flow from an empty build/flow, then its three figures
flow:
	tclsh flow/run.tcl

# ----------------------------------------------------------------------------
# Calibration at typical
# ----------------------------------------------------------------------------
# Mismatch sample 1 of the sign-off's ten seeds at typical, the one with the
# widest untrimmed spread, so that the table of codes and currents shows the
# untrimmed and the calibrated spread side by side. The nominal run that the rows without samples ask for runs beside it.
# CAL_DRAW=0 runs the nominal alone, and CAL_DRAW=N samples 1 to N with the
# table of N.
CAL_DRAW ?= 1
CAL_RUN  := typical$(if $(filter 0,$(CAL_DRAW)),,_sample_$(CAL_DRAW))

cal: all
	signoff sim $(CONFIG) cal --corner typical --samples $(CAL_DRAW) -j 2 --out $(BUILD)/cal
	tclsh scripts/cal_table.tcl $(BUILD)/cal/spec/cal/$(CAL_RUN)/cal_raw.txt

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------
# Their results are kept in doc/runs.rst. Each seed base differs from the
# one that CI draws. VIEW=--schematic runs the schematics of the drawn blocks.
JOBS ?= 4
VIEW ?=

crossings: all
	signoff sim benches/crossings.toml loop psrr hold cal $(VIEW) -j $(JOBS) --samples 0 \
	    --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high \
	    --out $(BUILD)/crossings

saturation: all
	signoff sim benches/crossings.toml saturation --schematic -j $(JOBS) --samples 0 \
	    --corner typical,slow_cold,fast_hot --out $(BUILD)/saturation

mismatch-typical: all
	signoff sim $(CONFIG) cal $(VIEW) --corner typical --samples 50 --seed 7 -j $(JOBS) \
	    --out $(BUILD)/mismatch_typical

mismatch-corners: all
	signoff sim $(CONFIG) cal $(VIEW) --corner slow_cold,fast_hot --samples 16 --seed 11 -j $(JOBS) \
	    --out $(BUILD)/mismatch_corners

# The model bench on each draw, so that the model fitted from a draw's own
# held codes predicts that draw's codes and spread. A failed draw or a row
# missed in one sim does not stop the other, and the table lists every draw
# and fails when one of them failed.
POPULATION_SEED ?= 31

# make -j2 population runs the two parts side by side, each on JOBS cores.
population: population-typical population-corners
	tclsh scripts/population.tcl $(BUILD)/population $(POPULATION_SEED) typical=50 slow_cold=16 fast_hot=16

population-typical: all
	-signoff sim $(CONFIG) model $(VIEW) --corner typical --samples 50 --seed $(POPULATION_SEED) -j $(JOBS) \
	    --out $(BUILD)/population/typical

population-corners: all
	-signoff sim $(CONFIG) model $(VIEW) --corner slow_cold,fast_hot --samples 16 --seed $(POPULATION_SEED) -j $(JOBS) \
	    --out $(BUILD)/population/corners

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test-implants:
	tclsh tests/test_implants.tcl

test-measure:
	tclsh tests/test_measure.tcl

test-cal-table:
	tclsh tests/test_cal_table.tcl

test-merge:
	tclsh tests/test_merge.tcl

test-figures:
	tclsh tests/test_figures.tcl

test-trial-charge:
	tclsh tests/test_trial_charge.tcl

test-states:
	tclsh tests/test_states.tcl

test-logic:
	tclsh tests/test_logic.tcl

test-model:
	tclsh tests/test_model.tcl

test-population:
	tclsh tests/test_population.tcl

test-flow:
	tclsh tests/test_flow.tcl

test-signoff-all:
	tclsh tests/test_signoff_all.tcl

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

# Every configuration in signoff/ is run whole, and each prints its verdict.
# The whole-circuit one starts on every core, with the mirror's beside it on
# two. The trim array's starts once the whole-circuit spec check has ended,
# on the cores that its fault runs leave idle, so that the three end close
# together.
SIGNOFF_RUNS := signoff/olobias_trim.toml:8 signoff/dist_mirror.toml:2:early signoff/trim_array.toml:7

test: all implants test-implants test-measure test-cal-table test-merge test-figures test-trial-charge test-states test-model test-population test-logic test-flow test-signoff-all test-sequencer test-cosim
	tclsh scripts/signoff_all.tcl $(BUILD) $(SIGNOFF_RUNS)

clean:
	rm -rf $(BUILD)

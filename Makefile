# mudtagmatch build and checks

SIGNOFF ?= signoff
SIGNOFF_ARGS ?=
PYTHON ?= python3
CONFIG := signoff/mudtagmatch.toml

GENERATED := cells/tag_row.spice cells/mudtagmatch.spice bench/dut.spice \
	bench/dut_probe.spice bench/mudtagmatch_probe.spice bench/dut_self_test.spice

.PHONY: all netlists stimulus typical test pytest signoff crossings clean rules

all: typical

netlists: $(GENERATED)

$(GENERATED): tools/gen_netlists.py
	$(PYTHON) tools/gen_netlists.py

stimulus: tools/gen_stimulus.py
	$(PYTHON) tools/gen_stimulus.py

# simulate the whole row at the typical corner: each input case's result, then the miss delay
typical: netlists stimulus layout
	$(SIGNOFF) sim $(CONFIG) inputs --corner tt
	$(SIGNOFF) sim $(CONFIG) miss_delay --corner tt

test: netlists stimulus layout rules sequencer-spice pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# draw the sense leaf in Magic from the kit's device generators
.PHONY: layout
layout:
	rm -f build/layout/sense.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sense.tcl </dev/null
	test -s build/layout/sense.gds

# measure LU.b and the wide-line spacing rules on the drawn sense
rules: layout
	$(PYTHON) tools/kit_rules.py build/layout/sense.gds --top sense

# every configuration in signoff/, the included limits files aside
signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config $(SIGNOFF_ARGS) || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# run the short whole-row benches at the range crossings that CI does not cover
CROSSINGS := slow_cold fast_hot_low typical_cold typical_hot fast_wcs_passives slow_bcs_passives
crossings: netlists stimulus layout
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim bench/crossings.toml headroom --corner $$corner --out build/crossings/headroom_$$corner || exit 1; \
		$(SIGNOFF) sim bench/crossings.toml inputs --corner $$corner --out build/crossings/inputs_$$corner || exit 1; \
		$(SIGNOFF) sim bench/crossings.toml write_setup --corner $$corner --out build/crossings/write_setup_$$corner || exit 1; \
	done

# plot the model's miss delay against position over its seeds, from the last signoff run at MODEL_CORNER
MODEL_CORNER ?= ss_hot
.PHONY: model-plot
model-plot:
	$(PYTHON) -m model.plot build/signoff/mudtagmatch/spec/model/$(MODEL_CORNER)/model_delay.csv \
		build/model_delay_$(MODEL_CORNER).png --title "model miss delay at $(MODEL_CORNER)"

clean:
	rm -rf build

# self-test sequencer: the Icarus testbench, and the stock OpenROAD flow with
# the routed netlist and its SPICE subcircuit in build/sequencer
SEQUENCER := build/sequencer/mudtagmatch_sequencer
SEQUENCER_FLOW := rtl/mudtagmatch_sequencer.sv flow/config.mk flow/constraint.sdc \
	flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/final_timing.tcl flow/write_cdl.tcl \
	flow/run.py flow/folders.py

.PHONY: sequencer-bench sequencer-flow sequencer-spice

sequencer-bench:
	$(PYTHON) tests/sequencer/run.py

sequencer-flow:
	$(PYTHON) flow/run.py --out build/sequencer

$(SEQUENCER).v $(SEQUENCER).spice &: $(SEQUENCER_FLOW)
	$(PYTHON) flow/run.py --out build/sequencer

# the bench's instance of the routed subcircuit, on the switched rail and TEST_SEQ
build/sequencer/sequencer_instance.spice: $(SEQUENCER).spice tools/subcircuit_instance.py
	$(PYTHON) tools/subcircuit_instance.py $< -o $@ --net TEST=TEST_SEQ --net VDD=VSEQ

sequencer-spice: build/sequencer/sequencer_instance.spice

# datasheet plots from a sign-off run; the waveforms come from a copy of its
# miss_delay deck at ss_hot, run without -b so that wrdata finds the vectors
DATASHEET_RUN ?= build/signoff/mudtagmatch
# the run's name on the plots, for example DATASHEET_NAME="CI run of 1a2b3c4"
DATASHEET_NAME ?=
DATASHEET_WAVES := build/datasheet/miss_delay_ss_hot
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/miss_delay_waves.py $(DATASHEET_RUN) $(DATASHEET_WAVES)
	cd $(DATASHEET_WAVES) && ngspice miss_delay_waves.sp </dev/null >ngspice.log 2>&1
	test -s $(DATASHEET_WAVES)/miss_delay_waves.txt
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN) --waves $(DATASHEET_WAVES)/miss_delay_waves.txt \
		$(if $(DATASHEET_NAME),--run-name "$(DATASHEET_NAME)")

# mudtagmatch build and checks

SIGNOFF ?= signoff
SIGNOFF_ARGS ?=
PYTHON ?= python3
CONFIG := signoff/mudtagmatch.toml

GENERATED := cells/tag_row.spice cells/mudtagmatch.spice bench/dut.spice \
	bench/dut_probe.spice bench/mudtagmatch_probe.spice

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

test: netlists stimulus layout rules pytest signoff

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
	done

clean:
	rm -rf build

# mudtagmatch build and checks

SIGNOFF ?= signoff
SIGNOFF_ARGS ?=
PYTHON ?= python3
CONFIG := signoff/mudtagmatch.toml

GENERATED := cells/tag_row.spice cells/mudtagmatch.spice bench/dut.spice \
	bench/dut_probe.spice bench/mudtagmatch_probe.spice

.PHONY: all netlists stimulus typical test pytest signoff crossings clean

all: typical

netlists: $(GENERATED)

$(GENERATED): tools/gen_netlists.py
	$(PYTHON) tools/gen_netlists.py

stimulus: tools/gen_stimulus.py
	$(PYTHON) tools/gen_stimulus.py

# simulate the whole row at the typical corner: each input case's result, then the miss delay
typical: netlists stimulus
	$(SIGNOFF) sim $(CONFIG) inputs --corner tt
	$(SIGNOFF) sim $(CONFIG) miss_delay --corner tt

test: netlists stimulus layout pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# draw the sense leaf in Magic from the kit's device generators
.PHONY: layout
layout:
	rm -f build/layout/sense.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sense.tcl </dev/null
	test -s build/layout/sense.gds

# every configuration in signoff/, the included limits files aside
signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config $(SIGNOFF_ARGS) || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# run the shortest whole-row bench at the range crossings that CI does not cover
crossings: netlists stimulus
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_hot --at temp=-20 --out build/crossing_slow_cold
	$(SIGNOFF) sim $(CONFIG) headroom --corner ff_hot --at vdd=1.08 --out build/crossing_fast_hot_low
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt --at temp=-20 --out build/crossing_typical_cold
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt --at temp=110 --out build/crossing_typical_hot

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Makefile    builds, tests and signs off the Andret macro
# ---------------------------------------------------------------------------

JOBS ?= $(shell nproc)

GENERATED_CELLS  = cells/andret_macro.spice cells/andret_slice.spice
GENERATED_BENCHES = benches/pattern.sp benches/power.sp benches/retention.sp \
                    benches/read.sp benches/write.sp benches/levels.sp

.PHONY: all test pattern signoff check clean

all: $(GENERATED_CELLS) $(GENERATED_BENCHES)

$(GENERATED_CELLS) &: scripts/netlists.tcl
	tclsh scripts/netlists.tcl

$(GENERATED_BENCHES) &: benches/decks.tcl benches/sequence.tcl
	tclsh benches/decks.tcl

test: all
	tclsh tests/all.tcl

# main job: the pattern bench on the whole macro at typical
pattern: all
	signoff sim signoff/andret.toml pattern --corner tt -j $(JOBS)

signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

# test command: rebuild from source, confirm the committed generated files,
# run the own tests, then sign off every configuration whole
check:
	$(MAKE) -B all
	git diff --exit-code -- cells benches
	tclsh tests/all.tcl
	$(MAKE) signoff

clean:
	rm -rf build

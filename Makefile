# ---------------------------------------------------------------------------
# Makefile    builds, tests and signs off the Andret macro
# ---------------------------------------------------------------------------

JOBS ?= $(shell nproc)

GENERATED_CELLS  = cells/andret_array.spice cells/andret_macro.spice cells/andret_slice.spice
GENERATED_BENCHES = benches/pattern.sp benches/power.sp benches/retention.sp \
                    benches/read.sp benches/write.sp benches/powerup.sp \
                    benches/window.sp benches/hold.sp

BLOCKS  = andret_column andret_row andret_replica andret_predecoder andret_sense_amp andret_array
LAYOUTS = $(BLOCKS:%=build/layout/%.gds)
LAYOUT_SCRIPTS = $(wildcard layout/*.py)

.PHONY: all test pattern signoff check crossings clean

all: $(GENERATED_CELLS) $(GENERATED_BENCHES) $(LAYOUTS) build/layout/andret_array.lef

# The kit's PCells are found through KLAYOUT_PATH. Its PCell library writes
# a module copy into the temporary folder and deletes it after loading, so
# layouts drawn at the same time (the planted faults' builds) each get a
# temporary folder of their own.
$(LAYOUTS) &: $(LAYOUT_SCRIPTS)
	mkdir -p build/layout
	for block in $(BLOCKS); do \
	    scratch=$$(mktemp -d) || exit 1; \
	    TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	        klayout -zz -rd block=$$block -r layout/draw.py; status=$$?; \
	    rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done

build/layout/andret_array.lef: build/layout/andret_array.gds cells/andret_array.spice layout/lef.py
	$(PYTHON_EXE) layout/lef.py $< andret_array cells/andret_array.spice $@

$(GENERATED_CELLS) &: scripts/netlists.tcl
	tclsh scripts/netlists.tcl

$(GENERATED_BENCHES) &: benches/decks.tcl benches/sequence.tcl
	tclsh benches/decks.tcl

test: all
	tclsh tests/all.tcl

# main job: the pattern bench on the whole macro at typical
pattern: all
	signoff sim signoff/andret.toml pattern --corner tt -j $(JOBS)

# The configurations run side by side, so the short ones fill the cores
# that the pattern bench's five runs leave idle near the end. Each log is
# printed whole once all have ended.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo; echo "Checks that did not pass, and the verdicts:"; \
	for config in $(CONFIGS); do \
	    grep -h -A3 -E '^(FAIL|ERROR)' build/$$(basename $$config .toml).signoff.log | head -n 40; \
	    grep -h -E '^SIGNOFF' build/$$(basename $$config .toml).signoff.log || echo "no verdict from $$config"; \
	done; \
	exit $$status

# test command: rebuild from source, confirm the committed generated files,
# run the own tests, then sign off every configuration whole
check:
	$(MAKE) -B all
	git diff --exit-code -- cells benches
	tclsh tests/all.tcl
	$(MAKE) signoff

# The model's typical tables come from the model bench's tt run.
.PHONY: tables
tables: all
	signoff sim signoff/andret.toml model --corner tt -j 1
	cp build/signoff/andret.sim.model/spec/model/tt/tables_tt.txt model/tables_tt.txt
	sed -i "3a # This copy: make tables on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells layout benches || echo ', with uncommitted changes')." model/tables_tt.txt

# Range crossings, outside CI: each block's shortest bench once at each
# crossing of benches/crossings.toml. One make job a bench, serial inside it,
# since a bench's runs share one folder. Logs go to build/crossings/. The read
# bench's rows ask for both ends of temperature, so each read crossing names
# its own temperature after a slash.
CROSSINGS_read      = slow_hot/125 fast_cold/-40 fast_hot_low_vpp30/125 fast_hot_low_vpp36/125 \
                      fast_hot_passives_slow/125 slow_cold_passives_fast/-40
CROSSINGS_write     = slow_hot fast_cold slow_cold_passives_fast hardest_write \
                      shifter_cold shifter_hot
CROSSINGS_retention = fast_hot_low_vpp30 fast_hot_low_vpp36 fast_hot_passives_slow
CROSSINGS_powerup   = fast_cold shifter_cold shifter_hot
AT_retention = --at hold_us=10
AT_powerup   = --at vdd_first=0,1

crossings: crossings-read crossings-write crossings-retention crossings-powerup

crossings-%: all
	mkdir -p build/crossings
	for entry in $(CROSSINGS_$*); do \
	    corner=$${entry%/*}; at="$(AT_$*)"; \
	    case $$entry in */*) at="--at temp=$${entry#*/}";; esac; \
	    signoff sim benches/crossings.toml $* --corner $$corner $$at -j 1 \
	        > build/crossings/$*-$$corner.log 2>&1 || echo "$* at $$corner failed"; \
	    for run in build/signoff/crossings.sim.$*/spec/$*/*/; do \
	        cp $$run/run.log build/crossings/$*-$$(basename $$run).run.log; \
	    done; \
	done

# Datasheet plots, outside CI. They need gnuplot (Debian gnuplot-nox). The
# signoff runs below leave the decks that scripts/plots.tcl reruns with
# their waveforms written out; the PNG files land in doc/.
.PHONY: plots
plots: all
	signoff sim signoff/andret.toml write --corner ss_cold -j 1
	signoff sim signoff/andret.toml read --corner ss_cold -j 1
	signoff sim signoff/andret.toml model --corner ff_hot -j 1
	tclsh scripts/plots.tcl

# Refresh controller: its reset test and bench in Icarus, then its stock
# OpenROAD flow. Neither needs the built layout.
.PHONY: logic
logic:
	signoff sim signoff/andret.toml refresh --corner tt -j 1
	signoff sim signoff/andret.toml flow --corner tt -j 1

clean:
	rm -rf build

# ==============================================================================
# Makefile - mamvco build, benches and tests
# ==============================================================================

PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BACKGROUND := signoff/crossings.toml
CROSSINGS  := ss_hot,ff_hot_low,ff_cold,ss_cold_rc_low,ff_hot_rc_high,sf,fs
CODES      := 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
JOBS       ?= 4

.PHONY: all layout npc-check picture curves tune flow model band-table test unit signoff report crossings bands clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: layout flow tune

# The step table (frequency, duty, power and levels against control) is in
# the post-processing log of the run.
tune: layout
	signoff sim signoff/mamvco.toml tune --corner tt
	@grep '^step' build/signoff/mamvco.sim.tune/spec/tune/tt/post.log

# The flow's predicted margins beside the loop bench's measured ones. The
# loop bench runs beside the flow, because the report reads both.
flow: layout
	signoff sim signoff/mamvco.toml flow loop --corner tt,ss_cold,ff_hot -j 2 --out build/flow
	$(PYTHON) -m flow.report build/flow

# The model's figures at the three corners, two runs at a time. Each corner's
# f against control, start-up and band tables are model_frequency.csv,
# model_startup.csv and model_bands.csv in its run folder under build/model.
model: layout
	signoff sim signoff/mamvco.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/model

# The band logic's bench reads every code's frequency against control at the
# three corners from logic/band_table.txt, which is committed.
band-table: model
	$(PYTHON) -m model.table build/model logic/band_table.txt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The drawn core's GDS is built from its script, never committed. The picture
# in doc/ is committed and remade by hand after a layout change.

layout:
	$(PYTHON) layout/core.py build/gds/core.gds

# The nitride poly cut's enclosure of the poly contacts (the kit's licon.15),
# which the DRC of signoff run does not judge on a GDS.
npc-check: layout
	$(PYTHON) layout/npc_check.py build/gds/core.gds

picture: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png

# The datasheet's curves come from the last signoff run of the corners, so
# run make test first. The pictures are committed.
curves:
	$(PYTHON) doc/plots.py build/signoff/mamvco doc --bands build/bands/corners

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: layout npc-check unit signoff report

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, side by side, each into its own log, and
# the logs are printed in turn. OPEN (exit 0) means that all that failed is on
# signoff/pending; FAIL stops the build. The crossings run at a lower priority:
# the corners' planted faults start only once the corners' benches are done,
# and the crossings' short runs fill the cores meanwhile.
signoff:
	@mkdir -p build
	@pids=""; \
	for config in $(CONFIGS); do \
		case $$config in $(BACKGROUND)) priority="nice -n 10";; *) priority="";; esac; \
		$$priority signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/signoff-$$(basename $$config .toml).log; \
		echo; \
	done; \
	exit $$status

# The flow's predicted loop margins beside the loop bench's measured ones, at
# the corners and the crossings of the last signoff run.
report:
	$(PYTHON) -m flow.report build/signoff/mamvco
	$(PYTHON) -m flow.report build/signoff/crossings

# ------------------------------------------------------------------------------
# Long transients at the crossings
# ------------------------------------------------------------------------------
# Run by hand, not in CI. Each bench prints its figures for every crossing, and
# the logs stay in build/crossings.

crossings: layout
	@mkdir -p build
	signoff sim signoff/long/crossings_long.toml tune startup supply band_start band_switch --corner $(CROSSINGS) \
		-j $(JOBS) --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

# ------------------------------------------------------------------------------
# Narrow bands over the whole control range
# ------------------------------------------------------------------------------
# Run by hand, not in CI. Every code runs at every 0.1 V of control, at the
# corners and at the crossings, and the table of frequency against control
# for each corner ends the log in build/bands.log.

bands: layout
	@mkdir -p build
	@status=0; \
	{ signoff sim signoff/long/bands_corners.toml band_sweep --corner tt,ss_cold,ff_hot \
		--at code=$(CODES) -j $(JOBS) --out build/bands/corners || status=1; \
	  signoff sim signoff/long/bands_crossings.toml band_sweep --corner $(CROSSINGS) \
		--at code=$(CODES) -j $(JOBS) --out build/bands/crossings || status=1; \
	  $(PYTHON) benches/band_table.py build/bands/corners build/bands/crossings || status=1; } \
		> build/bands.log 2>&1; \
	cat build/bands.log; exit $$status

clean:
	rm -rf build

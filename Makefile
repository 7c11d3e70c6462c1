# jisync: build the library, test it, sign it off

MAGIC   ?= magic -dnull -noconsole
TCLSH   ?= tclsh
SIGNOFF ?= signoff
STAGE   := scripts/stage.sh
BLOCK   := $(STAGE) block $(TCLSH) scripts/jisync.tcl 'jisync::block ringcount'
RING    := $(STAGE) ring $(TCLSH) scripts/jisync.tcl 'jisync::ring_frequency ringcount'

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup library template cells measure views block ring check test signoff pending clean corners plot

all: library

setup:
	scripts/setup.sh

library: setup template cells measure
	$(STAGE) views $(TCLSH) scripts/jisync.tcl 'jisync::views'

template: setup
	$(STAGE) template env JISYNC_DO='jisync::template row12' $(MAGIC) tcl/batch.tcl </dev/null

cells: setup
	$(STAGE) draw env JISYNC_DO='foreach name $$::jisync::library { jisync::draw $$name }' $(MAGIC) tcl/batch.tcl </dev/null

# every characterised cell and its kit cell, extracted by signoff, at both CI corners
measure: cells
	$(STAGE) measure $(TCLSH) scripts/jisync.tcl 'jisync::measure_library'

# ringcount through ORFS on platform/jisync, into build/block/ringcount
block: library
	$(BLOCK)

# the routed ring in ngspice at both CI corners
ring: block
	$(RING)

# A developer's step, never CI's: the committed views become those just built.
views: library
	scripts/commit_views.sh

# A developer's step, never CI's: the tau plot in doc/, drawn by matplotlib in its own venv.
plot:
	[ -x build/venv-plot/bin/python ] || python3 -m venv build/venv-plot
	build/venv-plot/bin/pip install --quiet matplotlib==3.11.2
	build/venv-plot/bin/python scripts/tau_plot.py doc/tau_tt_025C_1v80.tsv doc/tau_tt_025C_1v80.png

# tau of the registers and the kit flop at ss_n40C_1v60 into doc/, a
# developer's step that CI cannot afford
corners: cells
	$(TCLSH) scripts/jisync.tcl 'jisync::corner_views'
	cp build/views/doc/datasheet_corners.md doc/

check: setup
	$(STAGE) tests $(TCLSH) tests/all.tcl

# The block, our tests and signoff all run, and any of them failing fails
# the target. signoff still runs after a failed block, to report the rest.
test: library
	@status=0; \
	{ $(BLOCK) && $(RING); } || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

signoff:
	$(STAGE) signoff $(SIGNOFF) run signoff/jisync.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

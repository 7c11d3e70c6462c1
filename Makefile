# jisync: build the library, test it, sign it off

MAGIC   ?= magic -dnull -noconsole
TCLSH   ?= tclsh
SIGNOFF ?= signoff
STAGE   := scripts/stage.sh

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup library template cells views check test signoff pending clean

all: library

setup:
	scripts/setup.sh

library: setup template cells
	$(STAGE) views $(TCLSH) scripts/jisync.tcl 'jisync::views'

template: setup
	$(STAGE) template env JISYNC_DO='jisync::template row12' $(MAGIC) tcl/batch.tcl </dev/null

cells: setup
	$(STAGE) draw env JISYNC_DO='foreach name $$::jisync::library { jisync::draw $$name }' $(MAGIC) tcl/batch.tcl </dev/null

# A developer's step, never CI's: the committed views become those just built.
views: library
	scripts/commit_views.sh

check: setup
	$(STAGE) tests $(TCLSH) tests/all.tcl

# Our tests and signoff both run, and either failing fails the target.
test: library
	@status=0; \
	$(MAKE) --no-print-directory check || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

signoff:
	$(STAGE) signoff $(SIGNOFF) run signoff/jisync.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

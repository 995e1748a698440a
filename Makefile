# =============================================================================
# Makefile  Layout, benches, records, unit tests and sign-off of navarch-buffer
# =============================================================================

CONFIG    := signoff/navarch_buffer.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS   := records/navarch_records.toml
BENCHES   := settle loop trim strike dcc startup supply refstep
CORNERS   := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ff_hot_low,ss_cold_high,ff_cold_low,ss_hot_high,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh
SIGNOFF   ?= signoff
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPICEINIT := build/spiceinit/spice/.spiceinit

.PHONY: all benches layout picture test unit signoff pending crossings design clean

all: benches

# -----------------------------------------------------------------------------
# Layout of the core
# -----------------------------------------------------------------------------
layout: build/layout/core.gds

build/layout/core.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/core.tcl > core.log 2>&1 || { tail -20 core.log; exit 1; }
	! grep -n 'Error parsing' build/layout/core.log
	test -s $@

# Small arrays that break the facing-drain rule, for tests/dcc.test
build/dcc_cases/row_pass.gds: tests/cases/dcc_cases.tcl layout/core_pair.tcl
	mkdir -p build/dcc_cases
	cd build/dcc_cases && $(MAGIC) ../../tests/cases/dcc_cases.tcl > cases.log 2>&1 || { tail -20 cases.log; exit 1; }
	! grep -n "Error parsing" build/dcc_cases/cases.log
	test -s $@

picture: build/layout/core.gds
	$(PYTHON) doc/plots/core_layout.py build/layout/core.gds doc/core_layout.png

# -----------------------------------------------------------------------------
# Benches at the typical corner
# -----------------------------------------------------------------------------
benches: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --out build/tt
	cat build/tt/spec/table.md

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at the crossings that the ranges allow, with
# the trim bench on its nominal sample.
crossings:
	$(SIGNOFF) sim $(RECORDS) settle loop startup supply trim --corner $(CROSSINGS) \
	    --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Design decks behind the figures of doc/notes and doc/design_review.rst.
design:
	$(SIGNOFF) sim $(RECORDS) headroom --corner $(CORNERS) --at vhold=0.5,1.3 --out build/design/headroom
	$(SIGNOFF) sim $(RECORDS) devices --corner $(CORNERS) --out build/design/devices
	$(SIGNOFF) sim $(RECORDS) refflat --corner $(CORNERS) --schematic --out build/design/refflat
	$(SIGNOFF) sim $(RECORDS) bitstrike --corner tt --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 \
	    --out build/design/bitstrike

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
test: layout unit signoff pending

# The unit tests' own ngspice runs read the start-up file that signoff
# writes, which a short bench at tt leaves behind.
$(SPICEINIT): build/layout/core.gds
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) supply --corner tt --out build/spiceinit > build/spiceinit.log 2>&1 || \
	    { tail -20 build/spiceinit.log; exit 1; }
	test -s $@

unit: $(SPICEINIT) layout build/dcc_cases/row_pass.gds
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit/spice PYTHON_EXE=$(PYTHON) tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

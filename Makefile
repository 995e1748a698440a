# =============================================================================
# Makefile  Layout, benches, records, unit tests and sign-off of navarch-buffer
# =============================================================================

CONFIG    := signoff/navarch_buffer.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS   := records/navarch_records.toml
BENCHES   := settle range loop trim strike biasstrike dcc startup supply refstep noise psrr model
CORNERS   := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ff_hot_low,ss_cold_high,ff_cold_low,ss_hot_high,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh
SIGNOFF   ?= signoff
PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPICEINIT := build/spiceinit/spice/.spiceinit

.PHONY: all benches layout model routes views antenna picture test unit signoff pending crossings design clean

all: benches

# -----------------------------------------------------------------------------
# Layout of the drawn blocks
# -----------------------------------------------------------------------------
# Each drawn block has its script layout/BLOCK.tcl, which Magic runs in a
# folder of its own, build/layout/BLOCK, so that no two blocks share a cell
# library.  The block's GDS is copied up to build/layout/BLOCK.gds.
DRAWN   := $(filter core outstage ref trimdac,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MACRO   := build/layout/navarch_buffer.gds

layout: $(LAYOUTS) $(MACRO)

build/layout/%.gds: $(filter-out layout/navarch_buffer.tcl,$(wildcard layout/*.tcl))
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	! grep -n 'Error parsing' build/layout/$*/$*.log
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# The macro reads the four blocks' GDS and writes its LEF abstract beside
# its own GDS
$(MACRO): layout/navarch_buffer.tcl layout/draw.tcl $(LAYOUTS)
	rm -rf build/layout/navarch_buffer
	mkdir -p build/layout/navarch_buffer
	cd build/layout/navarch_buffer && $(MAGIC) ../../../layout/navarch_buffer.tcl > navarch_buffer.log 2>&1 || \
	    { tail -20 navarch_buffer.log; exit 1; }
	! grep -n 'Error parsing\|^Error:' build/layout/navarch_buffer/navarch_buffer.log
	test -s build/layout/navarch_buffer/navarch_buffer.gds
	test -s build/layout/navarch_buffer/navarch_buffer.lef
	cp build/layout/navarch_buffer/navarch_buffer.lef build/layout/navarch_buffer.lef
	cp build/layout/navarch_buffer/navarch_buffer.gds $@

# Small arrays that break the facing-drain rule, for tests/dcc.test
build/dcc_cases/row_pass.gds: tests/cases/dcc_cases.tcl layout/core_pair.tcl layout/draw.tcl
	mkdir -p build/dcc_cases
	cd build/dcc_cases && $(MAGIC) ../../tests/cases/dcc_cases.tcl > cases.log 2>&1 || { tail -20 cases.log; exit 1; }
	! grep -n "Error parsing" build/dcc_cases/cases.log
	test -s $@

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------
model: build/model/navarch_buffer.osdi

build/model/navarch_buffer.osdi: models/navarch_buffer.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	test -s $@

# Loads of the routes between the blocks for the configurations that keep
# the four leaf layouts: each is the macro's extracted net less the blocks'
# own. ROUTESNAME names the run in the generated include.
ROUTESNAME ?=
routes: layout
	@test -n "$(ROUTESNAME)" || { echo "routes: give ROUTESNAME=run"; exit 1; }
	mkdir -p build
	$(SIGNOFF) extract $(CONFIG) > build/routes_extract.log 2>&1 || { tail -20 build/routes_extract.log; exit 1; }
	$(SIGNOFF) extract signoff/navarch_macro.toml >> build/routes_extract.log 2>&1 || \
	    { tail -20 build/routes_extract.log; exit 1; }
	tclsh benches/lib/route_caps.tcl $(ROUTESNAME) build/extracted > build/routes.spice
	mv build/routes.spice benches/lib/routes.spice

# signoff runs no antenna rules on analog cells, so Magic's antenna check
# stands in on each block and the macro, and any violation fails
antenna: layout
	tclsh layout/antenna_run.tcl build/antenna $(LAYOUTS) $(MACRO)

# -----------------------------------------------------------------------------
# Views of the macro for a chip team
# -----------------------------------------------------------------------------
VIEWS     := build/views
SCHEMATIC := cells/navarch_buffer.spice cells/ref.spice cells/core.spice cells/outstage.spice cells/trimdac.spice

views: layout model
	rm -rf $(VIEWS)
	mkdir -p $(VIEWS)
	cp build/layout/navarch_buffer.gds build/layout/navarch_buffer.lef $(VIEWS)/
	cat $(SCHEMATIC) > $(VIEWS)/navarch_buffer.spice
	$(SIGNOFF) extract signoff/navarch_macro.toml --out $(VIEWS)/extract --to $(VIEWS)/extracted \
	    > $(VIEWS)/extract.log 2>&1 || { tail -20 $(VIEWS)/extract.log; exit 1; }
	test -s $(VIEWS)/extracted/navarch_buffer.spice
	cp $(VIEWS)/extracted/navarch_buffer.spice $(VIEWS)/navarch_buffer_extracted.spice
	rm -rf $(VIEWS)/extracted $(VIEWS)/extract
	cp models/navarch_buffer.va build/model/navarch_buffer.osdi $(VIEWS)/
	tclsh models/verilog_stub.tcl cells/navarch_buffer.spice navarch_buffer > $(VIEWS)/navarch_buffer.v
	yosys -q -p 'read_verilog $(VIEWS)/navarch_buffer.v; hierarchy -top navarch_buffer' > $(VIEWS)/yosys.log 2>&1 || \
	    { cat $(VIEWS)/yosys.log; exit 1; }
	ls -l $(VIEWS)

# One picture of each drawn block and of the macro, doc/CELL_layout.png
picture: layout
	@for block in $(DRAWN) navarch_buffer; do \
	    echo "$(PYTHON) doc/plots/layout.py build/layout/$$block.gds doc/$${block}_layout.png"; \
	    $(PYTHON) doc/plots/layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	    size=$$(stat -c %s doc/$${block}_layout.png) || exit 1; \
	    if [ $$size -ge 307200 ]; then echo "doc/$${block}_layout.png is $$size bytes, over 300 kB"; exit 1; fi; \
	done

# -----------------------------------------------------------------------------
# Benches at the typical corner
# -----------------------------------------------------------------------------
benches: layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --out build/tt
	cat build/tt/spec/table.md

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at the crossings that the ranges allow, with
# the trim bench on its nominal sample.
crossings: layout model
	$(SIGNOFF) sim $(RECORDS) settle loop startup supply trim --corner $(CROSSINGS) \
	    --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Design decks behind the figures of the notes and the design review.
design: layout model
	$(SIGNOFF) sim $(RECORDS) headroom --corner $(CORNERS) --at vhold=0.5,1.3 --out build/design/headroom
	$(SIGNOFF) sim $(RECORDS) devices --corner $(CORNERS) --out build/design/devices
	$(SIGNOFF) sim $(RECORDS) fingers --corner $(CORNERS) --out build/design/fingers
	$(SIGNOFF) sim $(RECORDS) refflat --corner $(CORNERS) --schematic --out build/design/refflat
	$(SIGNOFF) sim $(RECORDS) bitstrike --corner $(CORNERS) --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 \
	    -j $(RECORD_JOBS) --out build/design/bitstrike
	$(SIGNOFF) sim $(RECORDS) dccnodes --corner ss_hot,tt --schematic --at tfall=2e-10 \
	    --at tailcap=0,2e-12,1e-11 -j $(RECORD_JOBS) --out build/design/dccnodes
	$(SIGNOFF) sim $(RECORDS) mirmatch --corner tt,ss_cold,ff_hot --samples 100 -j $(RECORD_JOBS) \
	    --out build/design/mirmatch

# Settling across the output range and against the load, start-up against
# the supply's ramp time and strikes against charge. Three runs at a time
# leave the machine's other cores free.
RECORD_JOBS   ?= 3
STRIKE_CORNER := ss_hot
.PHONY: records-settling records-load records-startup records-strike records-transfer

records-settling: layout model
	$(SIGNOFF) sim $(RECORDS) settle_range --corner $(CORNERS) --at vfrom=0.5,1.3 --at vto=0.9 \
	    -j $(RECORD_JOBS) --out build/records/settling/mid
	cat build/records/settling/mid/spec/table.md
	$(SIGNOFF) sim $(RECORDS) settle_range --corner $(CORNERS) --at vfrom=0.895 --at vto=0.905 \
	    -j $(RECORD_JOBS) --out build/records/settling/small
	cat build/records/settling/small/spec/table.md
	$(SIGNOFF) sim $(RECORDS) settle_range --corner $(CORNERS) --at vfrom=0.5 --at vto=1.3 \
	    -j $(RECORD_JOBS) --out build/records/settling/full
	cat build/records/settling/full/spec/table.md

records-load: layout model
	$(SIGNOFF) sim $(RECORDS) settle_load --corner $(CORNERS) --at cload=1e-12,2e-12,3e-12,4e-12 \
	    -j $(RECORD_JOBS) --out build/records/load
	cat build/records/load/spec/table.md

# The mismatch row of the start-up bench is left out by --samples 0.
records-startup: layout model
	$(SIGNOFF) sim $(RECORDS) startup --corner $(CORNERS) --samples 0 --at tramp=1e-6,1e-5,1e-4,1e-3,1e-2 \
	    -j $(RECORD_JOBS) --out build/records/startup
	cat build/records/startup/spec/table.md

records-strike: layout model
	$(SIGNOFF) sim $(RECORDS) strike_sweep --corner $(STRIKE_CORNER) --at vhold=0.5,1.3 --at tfall=2e-10,9e-9 \
	    -j $(RECORD_JOBS) --out build/records/strike
	cat build/records/strike/spec/table.md

# Trim transfer of the model fitted at -40 C, 27 C and 125 C
records-transfer: layout model
	$(SIGNOFF) sim $(RECORDS) transfer --corner tt_cold,tt,tt_hot -j $(RECORD_JOBS) \
	    --out build/records/transfer
	cat build/records/transfer/spec/table.md

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------
# Plots and tables of the datasheet from one signoff run folder and the
# record runs, each named on its plot or table. Needs Debian's gnuplot-nox
# and tcllib, which nothing here installs.
RUN      ?= build/signoff/navarch_buffer
RUNNAME  ?= s9-ci
CORERUN  ?= build/signoff/navarch_core
RECNAME  ?= s9-rec
RECORDS_OUT := build/records
TRANSFERNAME ?= $(RECNAME)-transfer
TRANSFERRUN  ?= $(RECORDS_OUT)/transfer
STRIKENAME   ?= $(RECNAME)-strike
STRIKERUN    ?= $(RECORDS_OUT)/strike
PLOTS    := settling loop_gain trim strike startup noise psrr
TABLES   := signoff=$(RUNNAME):$(RUN) \
            core=$(RUNNAME):$(CORERUN) \
            ref=$(RUNNAME):$(dir $(CORERUN))navarch_ref \
            outstage=$(RUNNAME):$(dir $(CORERUN))navarch_outstage \
            trimdac=$(RUNNAME):$(dir $(CORERUN))navarch_trimdac \
            macro=$(RUNNAME):$(dir $(CORERUN))navarch_macro \
            transfer=$(TRANSFERNAME):$(TRANSFERRUN) \
            settling=$(RECNAME)-settling:$(RECORDS_OUT)/settling \
            startup=$(RECNAME)-startup:$(RECORDS_OUT)/startup \
            strike=$(STRIKENAME):$(STRIKERUN) \
            load=$(RECNAME)-load:$(RECORDS_OUT)/load

.PHONY: datasheet plots

datasheet: plots
	tclsh doc/datasheet/build.tcl doc/datasheet/datasheet.md.in doc/datasheet.md $(TABLES)

plots:
	tclsh doc/plots/extract.tcl $(RUN) build/plots
	@for plot in $(PLOTS); do \
	    echo "gnuplot doc/plots/$$plot.gp"; \
	    gnuplot -e "run='$(RUNNAME)'" doc/plots/$$plot.gp || exit 1; \
	done
	gnuplot -e "run='$(TRANSFERNAME)'" -e "records='$(TRANSFERRUN)/spec/transfer'" doc/plots/transfer.gp
	@for plot in $(PLOTS) transfer; do \
	    size=$$(stat -c %s doc/plot_$$plot.png) || exit 1; \
	    if [ $$size -ge 153600 ]; then echo "doc/plot_$$plot.png is $$size bytes, over 150 kB"; exit 1; fi; \
	done

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
test: layout model unit views antenna signoff pending

# The unit tests' own ngspice runs read the start-up file that signoff
# writes, which a short bench at tt leaves behind.
$(SPICEINIT): $(LAYOUTS) build/model/navarch_buffer.osdi
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) supply --corner tt --out build/spiceinit > build/spiceinit.log 2>&1 || \
	    { tail -20 build/spiceinit.log; exit 1; }
	test -s $@

unit: $(SPICEINIT) layout build/dcc_cases/row_pass.gds
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit/spice PYTHON_EXE=$(PYTHON) tclsh tests/all.tcl

signoff: layout model
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

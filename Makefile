# mikrosettle build

CELLS := ota sre cmfb bias tgate clkbuf capunit
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists symbols main plots test signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist a leaf cell, then restore the top-level .subckt and .ends that xschem comments out
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/xschem/raw $(CURDIR)/$< > build/xschem/raw/$*.log 2>&1
	@if grep -qi 'error\|not found' build/xschem/raw/$*.log; then cat build/xschem/raw/$*.log; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' build/xschem/raw/$*.spice || { echo "no subckt in $*"; exit 1; }
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/raw/$*.spice > $@

# Regenerate each cell's symbol from its schematic with xschem's make_symbol
symbols:
	@mkdir -p $(HOME)/.xschem
	@for cell in $(CELLS); do \
		echo "symbol $$cell"; \
		xschem -q -x -n --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
			--command 'xschem make_symbol; xschem exit closewindow force' xschem/$$cell.sch > /dev/null 2>&1 || exit 1; \
	done

# Run the settle and function benches at typical
main: netlists
	signoff sim signoff/mikrosettle.toml settle --corner tt
	signoff sim signoff/mikrosettle.toml function --corner tt

# Draw the datasheet's plots: settling and loop gain at typical, noise at the worst noise corner, and the
# quiescent current at every trim code
plots: netlists
	signoff sim signoff/mikrosettle.toml settle --corner tt --samples 0 --out build/plots/settle
	signoff sim signoff/mikrosettle.toml loop --corner tt --samples 0 --out build/plots/loop
	signoff sim signoff/mikrosettle.toml noise --corner ff_cold --at vdd=1.62 --samples 0 --out build/plots/noise
	signoff sim $(OUTSIDE) trim_codes --corner tt --samples 0 --out build/plots/trim_codes
	tclsh tcl/plot_data.tcl loop build/plots/loop/spec/loop/tt build/plots/loop.dat
	tclsh tcl/plot_data.tcl noise build/plots/noise/spec/noise/ff_cold_temp_125_vdd_1.62 build/plots/noise.dat
	tclsh tcl/plot_data.tcl trim build/plots/trim_codes/spec/trim_codes/tt build/plots/trim.dat
	gnuplot -e "run='build/plots/settle/spec/settle/tt'; out='doc/plots'" doc/plots/settle.gp
	gnuplot -e "data='build/plots'; out='doc/plots'" doc/plots/datasheet.gp

test: netlists
	tclsh tests/run.tcl

signoff: netlists
	signoff run signoff/mikrosettle.toml

clean:
	rm -rf build

# Give xschem a home of its own where HOME is empty or unwritable
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
else ifneq ($(shell test -w '$(HOME)' && echo yes),yes)
export HOME := $(CURDIR)/build/home
endif

# Runs outside CI, from their own configuration
OUTSIDE := benches/outside.toml
CELL_BENCHES := tgate clkbuf sre ota
CELL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := ss_cold ss_hot_lowrc ff_cold_highrc
CROSSING_BENCHES := settle function $(CELL_BENCHES)
CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
CELLS_TABLE = tclsh tcl/crossings_table.tcl $(OUTSIDE) doc/crossings.md cells $(CELL_CORNERS:%=build/cells/%)
CROSSINGS_TABLE = tclsh tcl/crossings_table.tcl $(OUTSIDE) doc/crossings.md crossings $(CROSSINGS:%=build/crossings/%) build/crossings/ss_hot_lowbias

.PHONY: cells cells-table $(CELL_BENCHES:%=cell-%) crossings crossings-table

# Run every leaf-cell bench at each CI corner, then write their table
cells: netlists
	@status=0; \
	for corner in $(CELL_CORNERS); do \
		echo "== leaf cells at $$corner"; \
		signoff sim $(OUTSIDE) $(CELL_BENCHES) --corner $$corner --samples 0 -j 2 --out build/cells/$$corner || status=1; \
	done; \
	$(CELLS_TABLE) || status=1; \
	exit $$status

# Run one leaf-cell bench at CORNERS
$(CELL_BENCHES:%=cell-%): cell-%: netlists
	signoff sim $(OUTSIDE) $* --corner $(CORNERS) --samples 0 -j 2 --out build/cells/$*

# Run the shortest benches at each crossing and the settle bench with the bias 5% low, then write their table
crossings: netlists
	@status=0; \
	for corner in $(CROSSINGS); do \
		echo "== crossing $$corner"; \
		signoff sim $(OUTSIDE) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner || status=1; \
	done; \
	echo "== crossing ss_hot_lowbias"; \
	signoff sim $(OUTSIDE) settle --corner ss_hot_lowbias --samples 0 -j 2 --out build/crossings/ss_hot_lowbias || status=1; \
	$(CROSSINGS_TABLE) || status=1; \
	exit $$status

# Write the tables again from the runs left under build
cells-table:
	$(CELLS_TABLE)

crossings-table:
	$(CROSSINGS_TABLE)

# Draw the core and its cells into build/layout
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-plot layout-signoff
layout:
	$(MAGIC) layout/core.tcl

build/layout/core.gds: layout/core.tcl
	$(MAGIC) layout/core.tcl

# Every bench simulates the extracted core, so the core is drawn with the netlists.
netlists: build/layout/core.gds

# Draw the picture of the core under doc/plots
layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py

# Run one bench of the sign-off configuration at CORNERS, without mismatch, into build/check
SIGNOFF_BENCHES := settle function noise loop booster power startup trim
.PHONY: $(SIGNOFF_BENCHES:%=bench-%)
$(SIGNOFF_BENCHES:%=bench-%): bench-%: netlists
	signoff sim signoff/mikrosettle.toml $* --corner $(CORNERS) --samples 0 -j 2 --out build/check/$*

# Check the core's DRC and LVS and extract it, in its own configuration
layout-signoff: netlists
	signoff run signoff/core.toml

# Targets of the model, the trim register and its flow
include model/model.mk rtl/logic.mk flow/flow.mk

# Write the generated tables of the README and the datasheet from a sign-off run's spec folder
SPEC ?= build/signoff/mikrosettle/spec
RUN ?= make signoff
.PHONY: tables
tables:
	tclsh tcl/doc_tables.tcl signoff/mikrosettle.toml $(SPEC) "$(RUN)" README.md doc/datasheet.md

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

# Draw the datasheet's settling plots from a settle run at typical
plots: netlists
	signoff sim signoff/mikrosettle.toml settle --corner tt --samples 0
	gnuplot -e "run='build/signoff/mikrosettle.sim.settle/spec/settle/tt'; out='doc/plots'" doc/plots/settle.gp

test: netlists
	tclsh tests/run.tcl

signoff: netlists
	signoff run signoff/mikrosettle.toml

clean:
	rm -rf build

# Draw the enhancer and CMFB layout into build/layout, and the picture of it under doc/plots
.PHONY: layout layout-plot
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

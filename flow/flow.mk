# flow targets

FLOW_GDS := build/flow/work/results/sky130hd/trim_register/base/6_final.gds

.PHONY: flow flow-plot

# Run the trim register through the stock flow in build/flow and time it at both corners
flow:
	tclsh tcl/flow_bench.tcl

$(FLOW_GDS): rtl/trim_register.sv flow/config.mk flow/constraint.sdc
	tclsh tcl/flow_bench.tcl

# Draw the routed register under doc/plots
flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS)

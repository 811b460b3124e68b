# trim register targets

.PHONY: logic

# Run the trim register's testbench and reset test in build/logic
logic:
	tclsh tcl/logic_bench.tcl

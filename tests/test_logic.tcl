# logic bench parsing tests

source tcl/logic_bench.tcl

proc logic_case {name} {
    return [wrdata::text [file join tests cases logic_$name.txt] logic]
}

# Read the counts of a clean run and of a failing run
puts "logic: testbench counts"
check "clean testbench has no failures" {[logic::failures [logic_case pass]] == 0}
check "failing testbench counts two failures" {[logic::failures [logic_case fail]] == 2}
check "clean reset test has no unknowns" {[logic::reset_unknowns [logic_case reset_clean]] == 0}
check "reset test counts three unknowns" {[logic::reset_unknowns [logic_case reset_unknown]] == 3}

# Refuse output that is cut short, garbled or inconsistent
puts "logic: bad output"
check_error "count that disagrees with the FAIL lines fails" {logic::failures [logic_case miscount]} "*counts 1 failures but lists 2*"
check_error "run cut short fails" {logic::failures [logic_case truncated]} "*no count of failures*"
check_error "garbled count fails" {logic::failures [logic_case garbled]} "*cannot read 'failures: two'*"
check_error "count printed twice fails" {logic::failures [logic_case twice]} "*printed 2 times*"
check_error "testbench without checks fails" {logic::failures [logic_case nochecks]} "*no checks*"
check_error "simulator error fails" {logic::reset_unknowns [logic_case reset_error]} "*reports 'ERROR:*"
check_error "reset counts read as testbench counts fail" {logic::failures [logic_case reset_clean]} "*no count of checks*"
check_error "empty output fails" {logic::reset_unknowns ""} "*no count of samples*"
check_error "missing output fails" {logic_case no_such_run} "*no file*"

# Stop on a source that is missing, does not compile or stops the run
puts "logic: failed compile"
set here [pwd]
cd $::scratch
check_error "missing source fails" {logic::simulate missing {rtl/no_such_register.sv}} "*no source*"
check_error "broken source fails" {logic::simulate broken {tests/cases/logic_broken.sv}} "*iverilog failed*"
check_error "fatal stop fails" {logic::simulate fatal {tests/cases/logic_fatal.sv}} "*vvp failed*"
cd $here

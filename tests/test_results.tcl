# results table tests

source tcl/results_table.tcl

# Write a configuration with one row of each bound
set config [file join $::scratch results.toml]
set chan [open $config w]
puts $chan {[[spec]]
name = "settling"
figure = "settle.tsettle_ns"
max = 80
unit = "ns"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "peaking"
figure = "loop.peaking_db"
stretch = true
unit = "dB"}
close $chan
# A spec folder as a run leaves it: values.csv and a folder for each bench's run with its cells.spice
set spec [file join $::scratch results_spec]
file delete -force $spec
proc run_cells {spec bench corner lines} {
    file mkdir [file join $spec $bench $corner]
    set chan [open [file join $spec $bench $corner cells.spice] w]
    puts $chan "* The cells of bench $bench"
    foreach line $lines {
        puts $chan $line
    }
    close $chan
}
run_cells $spec settle tt {{* core, extracted by Magic} {.subckt core A B} {.ends} {* bias}}
run_cells $spec loop tt {{* bias}}
set csv [file join $spec values.csv]


# Take the largest of a max row and the smallest of a min row, in either order
values_case $csv {{settling tt 40} {settling {tt sample 2} 55} {phase_margin tt 70} {phase_margin {tt vdd=1.62} 65}}
set table [results::table $config $csv ci]
check "max row takes the larger, second" {[string match "*| settling | at most 80 ns | 55 |*" $table]}
check "min row takes the smaller, second" {[string match "*| phase_margin | at least 60 deg | 65 |*" $table]}
values_case $csv {{settling {tt sample 2} 55} {settling tt 40} {phase_margin {tt vdd=1.62} 65} {phase_margin tt 70}}
set table [results::table $config $csv ci]
check "max row takes the larger, first" {[string match "*| settling | at most 80 ns | 55 |*" $table]}
check "min row takes the smaller, first" {[string match "*| phase_margin | at least 60 deg | 65 |*" $table]}

# Take the margin from the worst corner, in either order, and give a missed row a negative one
values_case $csv {{settling tt 40} {settling ss_hot 70} {phase_margin tt 65} {phase_margin ss_hot 80}}
set table [results::table $config $csv ci]
check "max row's margin from its worst corner, second" {[string match "*| settling | at most 80 ns | 40 | - | 70 | - | - | 10 |*" $table]}
check "min row's margin from its worst corner, first" {[string match "*| phase_margin | at least 60 deg | 65 | - | 80 | - | - | 5 |*" $table]}
values_case $csv {{settling ss_hot 70} {settling tt 40} {phase_margin ss_hot 80} {phase_margin tt 65}}
set table [results::table $config $csv ci]
check "max row's margin from its worst corner, first" {[string match "*| settling | at most 80 ns | 40 | - | 70 | - | - | 10 |*" $table]}
check "min row's margin from its worst corner, second" {[string match "*| phase_margin | at least 60 deg | 65 | - | 80 | - | - | 5 |*" $table]}
values_case $csv {{settling tt 92.5} {phase_margin tt 55}}
set table [results::table $config $csv ci]
check "missed max row has a negative margin" {[string match "*| settling | at most 80 ns | 92.5 | - | - | - | - | -12.5 |*" $table]}
check "missed min row has a negative margin" {[string match "*| phase_margin | at least 60 deg | 55 | - | - | - | - | -5 |*" $table]}

# Keep corners apart and mark a row with no value as not built
values_case $csv {{settling tt 40} {settling ss_hot 70}}
set table [results::table $config $csv ci]
check "corners kept apart, view from the extracted cell" {[string match "*| settling | at most 80 ns | 40 | - | 70 | - | - | 10 | extracted core | ci |*" $table]}
check "row with no value not built" {[string match "*| phase_margin | at least 60 deg | - | - | - | - | - | - | not built | - |*" $table]}
values_case $csv {{settling ff_hot 75} {settling tt 40}}
check "ff_hot in the last corner column and its margin" {[string match "*| settling | at most 80 ns | 40 | - | - | - | 75 | 5 | extracted core | ci |*" [results::table $config $csv ci]]}

# A bench whose runs extracted nothing keeps the netlist kind; a row without a limit shows its largest
values_case $csv {{phase_margin tt 70} {peaking tt 0.5} {peaking ss_hot 0.2} {peaking {tt vdd=1.62} 1.5}}
set table [results::table $config $csv ci]
check "bench without an extracted cell keeps its netlist kind" {[string match "*| phase_margin | at least 60 deg | 70 | - | - | - | - | 10 | schematic | ci |*" $table]}
check "row without a limit shows its largest" {[string match "*| peaking | no limit, largest shown (dB) | 1.5 | - | 0.2 | - | - | - | schematic | ci |*" $table]}
values_case $csv {{peaking {tt vdd=1.62} 1.5} {peaking tt 0.5}}
check "row without a limit shows its largest, first" {[string match "*| peaking | no limit, largest shown (dB) | 1.5 |*" [results::table $config $csv ci]]}

# A logic bench names its own view, although its runs hold the stage's cells
set chan [open $config a]
puts $chan {
[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0}
close $chan
run_cells $spec logic tt {{* core, extracted by Magic}}
values_case $csv {{logic_bench tt 0}}
check "logic bench names its own view" {[string match "*| logic_bench | at most 0 | 0 | - | - | - | - | 0 | RTL in Icarus | ci |*" [results::table $config $csv ci]]}

# A row of the model bench that reads the bias cell names its own view over its bench's
set chan [open $config a]
puts $chan {
[[spec]]
name = "trim_range_top"
figure = "model.trim_top_ratio"
min = 1.1875

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 15}
close $chan
run_cells $spec model tt {{* core, extracted by Magic}}
values_case $csv {{trim_range_top tt 1.3} {model_agreement tt 7.5}}
set table [results::table $config $csv ci]
check "trim range row names its own view" {[string match "*| trim_range_top | at least 1.1875 | 1.3 | - | - | - | - | 0.1125 | bias schematic, model bench | ci |*" $table]}
check "model row takes its bench's view" {[string match "*| model_agreement | at most 15 | 7.5 | - | - | - | - | 7.5 | model against extracted core | ci |*" $table]}

# A bench without its run folder, or a run without its cells, fails
file delete -force [file join $spec loop]
values_case $csv {{phase_margin tt 70}}
check_error "bench without a run folder fails" {results::table $config $csv ci} "*no run folder of bench loop*"
file mkdir [file join $spec loop tt]
check_error "run without cells.spice fails" {results::table $config $csv ci} "*no file*cells.spice*"
run_cells $spec loop tt {{* bias}}

# Refuse a garbled value, a wrong header and a missing file
values_case $csv {{settling tt abc}}
check_error "garbled value fails" {results::table $config $csv ci} "*not a number*"
set chan [open $csv w]
puts $chan "name,value\nsettling,40"
close $chan
check_error "wrong header fails" {results::table $config $csv ci} "*header*"
file delete $csv
check_error "missing file fails" {results::table $config $csv ci} "*no file*"

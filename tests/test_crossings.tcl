# crossings table tests

source tcl/crossings_table.tcl

# Write a configuration with a max row, a min row, a row bound at one corner and a row with no limit
set config [file join $::scratch crossings.toml]
set chan [open $config w]
puts $chan {[[spec]]
name = "settling"
figure = "settle.tsettle_ns"
max = 80
unit = "ns"
about = "settling time"

[[spec]]
name = "threshold"
figure = "sre.threshold_min_mv"
min = 75
unit = "mV"
about = "lowest threshold"

[[spec]]
name = "turnoff"
figure = "sre.turnoff_ns"
max = 0.9
unit = "ns"
corners = ["ff_cold"]
reason = "worked at ff_cold"
about = "turn-off delay"

[[spec]]
name = "peak"
figure = "sre.peak_max_ma"
stretch = true
unit = "mA"
about = "peak current"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"
about = "gain"}
close $chan

# Write one run's values.csv and table.md from rows of name, corner, value and verdict, and a cells.spice
# for each bench that ran, with the header lines given for the settle bench
proc crossings_run {folder rows {settle_cells {{* core}}}} {
    file delete -force [file join $folder spec]
    file mkdir [file join $folder spec]
    set benches {settling settle threshold sre turnoff sre peak sre gain loop}
    foreach row $rows {
        lassign $row name about limit corner
        set bench [dict get $benches $name]
        file mkdir [file join $folder spec $bench $corner]
        set chan [open [file join $folder spec $bench $corner cells.spice] w]
        puts $chan "* The cells of bench $bench"
        puts $chan [join [expr {$bench eq "settle" ? $settle_cells : {{* bias}}}] "\n"]
        close $chan
    }
    set values [open [file join $folder spec values.csv] w]
    puts $values "row,where,value,unit,netlist"
    set table [open [file join $folder spec table.md] w]
    puts $table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts $table "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name about limit corner value verdict
        puts $values "$name,$corner,$value,x,schematic"
        puts $table "| $about | $limit | $value | x | $corner | $value | $value | $verdict |"
    }
    close $values
    close $table
}

set cold [file join $::scratch crossing_cold]
set hot [file join $::scratch crossing_hot]
crossings_run $cold {
    {settling "settling time" "at most 80" ss_cold 51.1 "met on the schematic"}
    {threshold "lowest threshold" "at least 75" ss_cold 95.3 "met on the schematic"}
    {turnoff "turn-off delay" "at most 0.9" ss_cold 1.14 "missed on the schematic"}
    {peak "peak current" "no limit" ss_cold 0.165 "measured on the schematic (stretch)"}
}
crossings_run $hot {
    {settling "settling time" "at most 80" ff_hot 83.2 "missed on the schematic"}
    {threshold "lowest threshold" "at least 75" ff_hot 71.0 "missed on the schematic"}
    {turnoff "turn-off delay" "at most 0.9" ff_hot 0.8 "met on the schematic"}
}

# Mark the misses where a row applies and leave the others plain
puts "crossings: two runs"
set table [crossings::table $config [list $cold $hot]]
check "corners in the order given" {[string match "| row | limit | ss_cold | ff_hot | view |*" $table]}
check "met row is plain" {[string match "*| settling | at most 80 ns | 51.1 | 83.2 missed | schematic |*" $table]}
check "min row missed below its limit" {[string match "*| threshold | at least 75 mV | 95.3 | 71 missed | schematic |*" $table]}
check "row bound at another corner shows no verdict" {[string match "*| turnoff | at most 0.9 ns, at ff_cold only | 1.14 | 0.8 | schematic |*" $table]}
check "row without a figure at a corner shows a dash" {[string match "*| peak | no limit (mA) | 0.165 | - | schematic |*" $table]}
check "row without any figure is left out" {![string match "*| gain |*" $table]}

# A bench whose runs simulated a drawn cell names it as the view, and the other benches keep theirs
puts "crossings: view"
crossings_run $hot {
    {settling "settling time" "at most 80" ff_hot 83.2 "missed on the schematic"}
    {threshold "lowest threshold" "at least 75" ff_hot 71.0 "missed on the schematic"}
} {{* core, extracted by Magic} {* bias}}
set table [crossings::table $config [list $cold $hot]]
check "extracted cell in one run names the view" {[string match "*| settling | at most 80 ns | 51.1 | 83.2 missed | extracted core |*" $table]}
check "bench without a drawn cell stays schematic" {[string match "*| threshold | at least 75 mV | 95.3 | 71 missed | schematic |*" $table]}
file delete -force [file join $hot spec settle]
check_error "bench without its run folder fails" {crossings::table $config [list $cold $hot]} "*no run folder of bench settle*"
file mkdir [file join $hot spec settle ff_hot]
check_error "run without cells.spice fails" {crossings::table $config [list $cold $hot]} "*no file*cells.spice*"

# Take the worst of several values at one corner, in either order
puts "crossings: several values at a corner"
foreach {order values} {rising {60 70} falling {70 60}} {
    set many [file join $::scratch crossing_many]
    file delete -force $many
    crossings_run $many [list \
        [list settling "settling time" "at most 80" tt [lindex $values 0] "met on the schematic"] \
        [list threshold "lowest threshold" "at least 75" tt [expr {[lindex $values 0] + 30}] "met on the schematic"]]
    set chan [open [file join $many spec values.csv] a]
    puts $chan "settling,tt vdd=1.62,[lindex $values 1],x,schematic"
    puts $chan "threshold,tt vdd=1.62,[expr {[lindex $values 1] + 30}],x,schematic"
    close $chan
    set table [crossings::table $config [list $many]]
    check "max row shows the larger, $order" {[string match "*| settling | at most 80 ns | 70 |*" $table]}
    check "min row shows the smaller, $order" {[string match "*| threshold | at least 75 mV | 90 |*" $table]}
}

# Write the table between the markers and keep the rest of the document
puts "crossings: document"
set document [file join $::scratch crossings.md]
set chan [open $document w]
lassign [crossings::markers cells] begin end
puts $chan "# Crossings\n\nbefore\n$begin\nold table\n$end\nafter"
close $chan
crossings::splice $document cells "| new | table |"
set chan [open $document r]
set text [read $chan]
close $chan
check "old table replaced" {![string match "*old table*" $text] && [string match "*-->\n| new | table |\n<!--*" $text]}
check "text around the table kept" {[string match "# Crossings\n\nbefore\n*\nafter\n" $text]}
check_error "other section's markers fail" {crossings::splice $document crossings "| new |"} "*no generated crossings section*"

# Refuse garbled, mixed and missing runs, an unknown row and a document without markers
puts "crossings: bad inputs"
set bad [file join $::scratch crossing_bad]
file delete -force $bad
crossings_run $bad {{settling "settling time" "at most 80" ss_cold 5l.1 "met on the schematic"}}
check_error "garbled value fails" {crossings::table $config [list $bad]} "*not a number*"
crossings_run $bad {{settling "settling time" "at most 80" ss_cold 51.1 "met"} {threshold "lowest threshold" "at least 75" ff_hot 95 "met"}}
check_error "run of two corners fails" {crossings::table $config [list $bad]} "*not one*"
crossings_run $bad {{settling "settling noise" "at most 80" ss_cold 51.1 "met on the schematic"}}
check_error "verdict of an unknown row fails" {crossings::table $config [list $bad]} "*matches 0 rows*"
file delete [file join $bad spec table.md]
check_error "run without its table fails" {crossings::table $config [list $bad]} "*no file*table.md*"
check_error "missing run fails" {crossings::table $config [list [file join $::scratch no_run]]} "*no file*values.csv*"
set chan [open $document w]
puts $chan "# Crossings"
close $chan
check_error "document without markers fails" {crossings::splice $document cells "| new |"} "*no generated cells section*"
check_error "missing configuration fails" {crossings::rows [file join $::scratch no_config.toml]} "*no configuration*"

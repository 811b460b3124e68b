# known-miss listing tests

# Run the runner on one planted folder, returning its exit code and output
proc planted_run {name} {
    set code [catch {exec tclsh tests/run.tcl [file join tests cases $name] 2>@1} output]
    return [list $code $output]
}

# Print a listed miss and pass the run
puts "harness: listed miss"
lassign [planted_run harness_miss] code output
check "listed miss passes the run" {$code == 0}
check "listed miss is printed with its reason" {[string match "*miss  planted failing case: planted to show*" $output]}
check "listed miss is not counted as a failure" {[string match "*1 passed, 0 failed*" $output]}

# Fail a listed case that passes, and a listed case that never runs
puts "harness: stale listings"
lassign [planted_run harness_stale] code output
check "listed case that passes fails the run" {$code != 0 && [string match "*FAIL  planted passing case passes but is listed*" $output]}
lassign [planted_run harness_unseen] code output
check "listed case that never runs fails the run" {$code != 0 && [string match "*FAIL  planted absent case is listed as a known miss but never ran*" $output]}

# Fail a folder with no tests
lassign [planted_run no_such_folder] code output
check "folder without tests fails the run" {$code != 0}

# generated schematic tests

# Write each generated schematic again and compare it with the committed one
foreach cell {bias cmfb clkbuf} {
    set fresh [file join $::scratch generated_$cell.sch]
    set code [catch {exec tclsh xschem/gen/${cell}_gen.tcl $fresh 2>@1} message]
    check "$cell generator runs" {$code == 0}
    set chan [open $fresh r]
    set new [read $chan]
    close $chan
    set chan [open xschem/$cell.sch r]
    set old [read $chan]
    close $chan
    check "$cell schematic matches its generator" {$new eq $old}
}

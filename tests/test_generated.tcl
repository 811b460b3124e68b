# generated schematic tests

# Write the clock buffer schematic again and compare it with the committed one
set fresh [file join $::scratch generated_clkbuf.sch]
set code [catch {exec tclsh xschem/gen/clkbuf_gen.tcl $fresh 2>@1} message]
check "clkbuf generator runs" {$code == 0}
set chan [open $fresh r]
set new [read $chan]
close $chan
set chan [open xschem/clkbuf.sch r]
set old [read $chan]
close $chan
check "clkbuf schematic matches its generator" {$new eq $old}

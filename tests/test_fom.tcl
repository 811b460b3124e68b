# figure-of-merit tests

source tcl/fom_table.tcl

# Take the feedback factor and effective load of the switched-capacitor setup
lassign [fom::setup 2.0 1.0 2.0] beta effective
check_near "feedback factor is Cf over Cs plus Cf" $beta [expr {1.0 / 3.0}] 1e-9
check_near "effective load adds Cs in series with Cf" $effective [expr {2.0 + 2.0 / 3.0}] 1e-9
lassign [fom::setup 1.0 2.0 2.0] beta
check_near "swapped capacitors give another feedback factor" $beta [expr {2.0 / 3.0}] 1e-9
check_error "a zero capacitor fails" {fom::setup 0 1.0 2.0} "*positive*"

# Known figures: 8 pF in 25.5 ns at 531 uW, and a 1 V step at 1.8 V
check_near "settling figure of merit" [fom::settling 8.0 25.5 531.0] [expr {8.0 / (25.5 * 531.0)}] 1e-9
check_near "step-normalised figure of merit" [fom::normalised 2.0 1.0 10.0 900.0 1.8] [expr {2e-12 / (10e-9 * 500e-6)}] 1e-9
check_error "a zero settling time fails" {fom::settling 8.0 0 531.0} "*positive*"

# Take the worst value at typical, offered in either order
set csv [file join $::scratch fom_values.csv]
values_case $csv {{settling tt 50} {settling {tt sample 3} 60} {settling ss_hot 70} {static_power tt 1.2}}
check_near "largest settling time at typical, second" [fom::figure $csv settling tt max] 60.0 1e-9
values_case $csv {{settling {tt sample 3} 60} {settling tt 50} {settling ss_hot 70} {static_power tt 1.2}}
check_near "largest settling time at typical, first" [fom::figure $csv settling tt max] 60.0 1e-9
lassign [fom::table $csv ci] beta table
check "the stage's line uses 60 ns and 1200 uW" {[string match "*| 0.1% | 60 | 1200 | [format %.3g [fom::settling [expr {2.0 + 2.0 / 3.0}] 60.0 1200.0]] |*" $table]}
check "every peer is listed" {[string match "*Gagliardi 2024*Catania 2020*Yavari 2014*" $table]}

# Refuse a missing row and a missing file
values_case $csv {{settling tt 50}}
check_error "no static power fails" {fom::table $csv ci} "*no value of static_power*"
file delete $csv
check_error "a missing file fails" {fom::table $csv ci} "*no file*"

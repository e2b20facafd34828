# Bench bound generator tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::bench

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

set library [::prodera::lookup::read [file join $::prodera_tests cases lookup.lib]]

# Test the bounds drawn from a written sigma
puts "bench: bounds"

test bench-limits-1 {20 % of the written sigma above 2.5 ps} -body {
    lmap value [::prodera::bench::limits 0.006645] {format %.4f $value}
} -result {5.3160 7.9740}

test bench-limits-2 {the 0.5 ps floor below 2.5 ps} -body {
    lmap value [::prodera::bench::limits 0.001] {format %.4f $value}
} -result {0.5000 1.5000}

test bench-limits-3 {a sigma of zero} -body {
    lindex [failure {::prodera::bench::limits 0}] 0
} -result {PRODERA BENCH}

test bench-limits-4 {a garbled sigma} -body {
    lindex [failure {::prodera::bench::limits 6.6x}] 0
} -result {PRODERA BENCH}

# Test the lookup of a bench's written values
puts "bench: lookup"

test bench-lookup-1 {a grid point of a table whose corners all differ} -body {
    list [::prodera::bench::Lookup $library flop D CLK setup_rising rise_constraint 0.5 0.1] \
        [::prodera::bench::Lookup $library flop D CLK setup_rising rise_constraint 1.3 0.02]
} -result {0.13 0.30}

test bench-lookup-2 {a point off the grid in the first axis} -body {
    lindex [failure {::prodera::bench::Lookup $library flop D CLK setup_rising rise_constraint 0.4 0.1}] 0
} -result {PRODERA BENCH}

test bench-lookup-3 {a point off the grid in the second axis} -body {
    lindex [failure {::prodera::bench::Lookup $library flop D CLK setup_rising rise_constraint 0.5 0.2}] 0
} -result {PRODERA BENCH}

test bench-lookup-4 {a missing table} -body {
    lindex [failure {::prodera::bench::Lookup $library flop D CLK setup_rising ocv_sigma_rise_constraint 0.5 0.1}] 0
} -result {PRODERA LIBERTY}

test bench-between-1 {the entry between the centre of a sigma grid and the next grid entry} -body {
    # Grids of 5 from 7 entries and of 3 from 5: 0.0186 0.174 0.3294 1.263 2.5074
    # and 0.01 0.04 0.16
    list [::prodera::bench::between {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} 5] \
        [::prodera::bench::between {0.01 0.02 0.04 0.08 0.16} 3]
} -result {0.6408 0.08}

test bench-between-2 {grid entries next to each other in the index, and a garbled index, fail} -body {
    list [lindex [failure {::prodera::bench::between {0.01 0.02 0.04} 3}] 0] \
        [lindex [failure {::prodera::bench::between {0.01 0.02 x 0.08 0.16} 3}] 0]
} -result {{PRODERA BENCH} {PRODERA TABLE}}

# Test the corners of a sign-off configuration
puts "bench: corners"

set project [file dirname $::prodera_tests]

test bench-corners-1 {every declared corner has its library} -body {
    list [::prodera::bench::unbuilt tests/cases/corners/both.toml $project] \
        [dict keys [::prodera::bench::corners tests/cases/corners/both.toml $project]]
} -result {{} {typ_1p20V_25C slow_1p08V_125C}}

test bench-corners-2 {a corner of the limits without a lib} -body {
    ::prodera::bench::unbuilt tests/cases/corners/one.toml $project
} -result {{slow_1p08V_125C: no lib in the configuration}}

test bench-corners-3 {a lib that is not built} -body {
    ::prodera::bench::unbuilt tests/cases/corners/absent.toml $project
} -result {{slow_1p08V_125C: tests/cases/corners/nothere.lib is missing}}

test bench-corners-4 {a garbled line} -body {
    lindex [failure {::prodera::bench::unbuilt tests/cases/corners/garbled.toml $project}] 0
} -result {PRODERA BENCH}

test bench-corners-5 {a missing included file} -body {
    lindex [failure {::prodera::bench::unbuilt tests/cases/corners/noinclude.toml $project}] 0
} -result {PRODERA BENCH}

test bench-corners-6 {the release configuration declares the three corners} -body {
    dict keys [::prodera::bench::corners signoff/prodera.toml $project]
} -result {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}

cleanupTests

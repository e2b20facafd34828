# Liberty lookup tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::lookup

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

set library [::prodera::lookup::read [file join $::prodera_tests cases lookup.lib]]

# Test reading tables
puts "lookup: tables"

test lookup-table-1 {index from the template} -body {
    ::prodera::lookup::table $library flop D CLK setup_rising rise_constraint
} -result {{0.1 0.5 1.3} {0.02 0.1 0.5} {{0.10 0.08 0.05} {0.16 0.13 0.09} {0.30 0.26 0.20}}}

test lookup-table-2 {index of the table's own} -body {
    ::prodera::lookup::table $library flop D CLK hold_rising fall_constraint
} -result {{0.1 1.3} {0.02 0.5} {{-0.02 0.04} {-0.20 -0.11}}}

test lookup-table-3 {missing table} -body {
    lindex [failure {::prodera::lookup::table $library flop D CLK setup_rising fall_constraint}] 0
} -result {PRODERA LIBERTY}

test lookup-table-4 {missing timing type} -body {
    lindex [failure {::prodera::lookup::table $library flop D CLK recovery_rising rise_constraint}] 0
} -result {PRODERA LIBERTY}

test lookup-table-5 {garbled value} -body {
    lindex [failure {::prodera::lookup::table $library flop D CLK hold_rising rise_constraint}] 0
} -result {PRODERA LIBERTY}

test lookup-table-6 {missing cell} -body {
    lindex [failure {::prodera::lookup::table $library latch D CLK setup_rising rise_constraint}] 0
} -result {PRODERA LIBERTY}

test lookup-parse-1 {unclosed group} -body {
    lindex [failure {::prodera::lookup::parse "library (x) \{ cell (y) \{ area : 1;\n\}"}] 0
} -result {PRODERA LIBERTY}

test lookup-parse-2 {statement without a semicolon} -body {
    lindex [failure {::prodera::lookup::parse "library (x) \{ area 1 \}"}] 0
} -result {PRODERA LIBERTY}

test lookup-read-1 {missing file} -body {
    lindex [failure {::prodera::lookup::read [file join $::prodera_tests cases no-such.lib]}] 0
} -result {PRODERA LIBERTY}

# Test lookups between the points of a table whose corners all differ
puts "lookup: interpolation"

test lookup-value-1 {off the grid in both axes, first cell} -body {
    # x 0.3 is halfway from 0.1 to 0.5, y 0.06 halfway from 0.02 to 0.1:
    # (0.10 + 0.08 + 0.16 + 0.13) / 4
    lassign [::prodera::lookup::table $library flop D CLK setup_rising rise_constraint] index1 index2 values
    format %.6f [::prodera::table::interpolate $index1 $index2 $values 0.3 0.06]
} -result 0.117500

test lookup-value-2 {last interval of both axes} -body {
    # x 1.1 is three quarters from 0.5 to 1.3, y 0.4 three quarters from 0.1
    # to 0.5: 0.0625 * 0.13 + 0.1875 * 0.09 + 0.1875 * 0.26 + 0.5625 * 0.20
    lassign [::prodera::lookup::table $library flop D CLK setup_rising rise_constraint] index1 index2 values
    format %.6f [::prodera::table::interpolate $index1 $index2 $values 1.1 0.4]
} -result 0.186250

test lookup-value-3 {negative values on a table of its own index} -body {
    # x 0.4 is a quarter of the way, y 0.14 a quarter of the way:
    # 0.5625 * -0.02 + 0.1875 * 0.04 + 0.1875 * -0.20 + 0.0625 * -0.11
    lassign [::prodera::lookup::table $library flop D CLK hold_rising fall_constraint] index1 index2 values
    format %.6f [::prodera::table::interpolate $index1 $index2 $values 0.4 0.14]
} -result -0.048125

cleanupTests

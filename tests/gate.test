# Off-grid constraint gate tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::proof

# Make a direct search record
proc direct {quantity value} {
    dict create quantity $quantity data 0.03 clock 0.04 direct $value error ""
}

set key {c.hold_rising.fall 0.03 0.04}

# Test the comparison with the Liberty value
puts "gate: judge"

test gate-judge-1 {just inside 5 %} -body {
    set verdict [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.200]] [list $key] [dict create $key -0.20999]]
    dict get $verdict failed
} -result 0

test gate-judge-2 {just past 5 %, Liberty earlier} -body {
    set verdict [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.200]] [list $key] [dict create $key -0.21001]]
    list [dict get $verdict failed] [string range [lindex [dict get $verdict lines] 0] 0 3]
} -result {1 FAIL}

test gate-judge-3 {just past 5 %, Liberty later} -body {
    set verdict [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.200]] [list $key] [dict create $key -0.18999]]
    dict get $verdict failed
} -result 1

test gate-judge-4 {just inside 2 ps} -body {
    set verdict [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.0176]] [list $key] [dict create $key -0.01959]]
    dict get $verdict failed
} -result 0

test gate-judge-5 {just past 2 ps} -body {
    set verdict [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.0176]] [list $key] [dict create $key -0.01961]]
    dict get $verdict failed
} -result 1

test gate-judge-6 {missing direct result} -body {
    set verdict [::prodera::proof::gate_judge {} [list $key] [dict create $key -0.0176]]
    list [dict get $verdict failed] [string match "*no direct search*" [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test gate-judge-7 {direct search that failed} -body {
    set record [dict replace [direct c.hold_rising.fall ""] error "search: no pass and fail straddle"]
    dict get [::prodera::proof::gate_judge [list $record] [list $key] [dict create $key -0.0176]] failed
} -result 1

test gate-judge-8 {missing Liberty value} -body {
    dict get [::prodera::proof::gate_judge [list [direct c.hold_rising.fall -0.0176]] [list $key] {}] failed
} -result 1

cleanupTests

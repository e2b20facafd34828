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

# Test the records of two pins of one timing type
puts "gate: keys"

# Records of the clock gate's gate, each pin's direct values off its table by offset (ns)
proc shifted_records {offsets} {
    set ::env(PDK) ihp-sg13g2
    set cell [::prodera::measure::cell sg13g2_slgcp_1]
    set expected {}
    set liberty [dict create]
    set records {}
    set value 0.0
    foreach entry [::prodera::proof::gate_keys $cell] {
        lassign $entry key arc edge
        lassign $key quantity data clock
        set value [expr {$value + 0.01}]
        lappend expected $key
        dict set liberty $key $value
        lappend records [dict create quantity $quantity data $data clock $clock \
            direct [expr {$value + [dict get $offsets [dict get $arc pin]]}] error ""]
    }
    return [list $records $expected $liberty]
}

test gate-keys-1 {GATE values 50 ps off their table fail while SCE's pass} -body {
    set verdict [::prodera::proof::gate_judge {*}[shifted_records {GATE 0.05 SCE 0.0}]]
    list [dict get $verdict failed] [llength [dict get $verdict lines]] \
        [llength [lsearch -all [dict get $verdict lines] "FAIL c.GATE.*"]]
} -result {12 24 12}

test gate-keys-2 {SCE values 50 ps off their table fail while GATE's pass} -body {
    set verdict [::prodera::proof::gate_judge {*}[shifted_records {GATE 0.0 SCE -0.05}]]
    list [dict get $verdict failed] [llength [lsearch -all [dict get $verdict lines] "FAIL c.SCE.*"]]
} -result {12 12}

test gate-keys-3 {every gate record of the clock gate is its own} -body {
    set keys [lmap entry [::prodera::proof::gate_keys [::prodera::measure::cell sg13g2_slgcp_1]] {lindex $entry 0}]
    list [llength $keys] [llength [lsort -unique $keys]]
} -result {24 24}

cleanupTests

# Tests that every name carrying a result or a state is unique within a cell

package require tcltest 2
namespace import ::tcltest::*
package require prodera::char
package require prodera::model
package require prodera::proof

set ::env(PDK) ihp-sg13g2

# Entries of a list that stand in it more than once
proc repeated {entries} {
    set counts [dict create]
    foreach entry $entries {
        dict incr counts $entry
    }
    return [dict keys [dict filter $counts value {[2-9]*}]]
}

# Every name of one cell, by the kind of name
proc names {name} {
    set cell [::prodera::measure::cell $name]
    set found [dict create starts {} results {} pending {} gate {} folders {}]
    foreach entry [::prodera::char::cases $cell] {
        dict lappend found starts [lindex $entry 0]
    }
    foreach table [::prodera::model::tables $cell] {
        dict lappend found results "[dict get $table quantity] [dict get $table table]"
        dict lappend found pending [::prodera::model::pending_key $cell $table]
    }
    foreach entry [::prodera::proof::gate_keys $cell] {
        dict lappend found gate [lindex $entry 0]
    }
    set number 0
    foreach pair [::prodera::char::pairs $cell] {
        foreach member [lsearch -all -inline -not -exact $pair {}] {
            lassign $member arc edge
            dict lappend found results "c.[::prodera::measure::arc_name $arc].$edge pair"
        }
        dict lappend found folders nominal-constraint-$number
        incr number
    }
    return $found
}

set cell_names [lmap path [lsort [glob -directory [file join [file dirname $::prodera_tests] cells] *.tcl]] {
    file rootname [file tail $path]
}]

# Test every cell of cells/
puts "names: every cell"

test names-unique-1 {no cell repeats a start key, result, pending key, gate record or run folder} -body {
    set duplicates {}
    foreach name $cell_names {
        dict for {kind entries} [names $name] {
            foreach entry [repeated $entries] {
                lappend duplicates "$name $kind $entry"
            }
        }
    }
    set duplicates
} -result {}

test names-unique-2 {every cell of cells/ is read} -body {
    expr {[llength $cell_names] >= 6 && "sg13g2_sdfbbp_1" in $cell_names && "sg13g2_slgcp_1" in $cell_names}
} -result 1

test names-unique-3 {two pins of one timing type keep their own names} -body {
    set keys [dict get [names sg13g2_slgcp_1] starts]
    lsort [lsearch -all -inline $keys constraint.*.setup_rising.rise]
} -result {constraint.GATE.setup_rising.rise constraint.SCE.setup_rising.rise}

test names-unique-4 {the check finds a repeated entry in either order} -body {
    list [repeated {a b a}] [repeated {b a a}] [repeated {a b}]
} -result {a a {}}

# Test the names of arcs with a when
puts "names: arc names"

test names-arc-1 {an arc name carries its pin, when and timing type} -body {
    list [::prodera::measure::arc_name {pin SCD related CLK type setup_rising}] \
        [::prodera::measure::arc_name {pin D related CLK type hold_rising when "!SCE&SE"}]
} -result {SCD.setup_rising D.when_not_SCE_and_SE.hold_rising}

test names-arc-2 {arcs that differ only in when get other names} -body {
    expr {[::prodera::measure::arc_name {pin D type setup_rising when SCE}]
        ne [::prodera::measure::arc_name {pin D type setup_rising when "!SCE"}]}
} -result 1

# Test the levels of the scan flip-flop's constraint cases
puts "names: case levels"

test names-levels-1 {SCD setup starts with its own SCE level, not SCE's case} -body {
    set cell [::prodera::measure::cell sg13g2_sdfbbp_1]
    set found {}
    foreach entry [::prodera::char::cases $cell] {
        lassign $entry key case levels
        if {$key in {constraint.SCD.setup_rising.rise constraint.D.setup_rising.rise constraint.SCE.setup_rising.rise}} {
            lappend found $key [dict get $levels SCE]
        }
    }
    set found
} -result {constraint.D.setup_rising.rise 0 constraint.SCD.setup_rising.rise 1 constraint.SCE.setup_rising.rise 0}

cleanupTests

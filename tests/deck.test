# Deck and stimulus tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::deck

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Compare within an absolute tolerance
proc near {a b} {
    expr {abs($a - $b) < 1e-12}
}

# Time at which a two-point ramp passes a fraction of its swing
proc crossing {points fraction} {
    lassign $points begin from end to
    set level [expr {$from + $fraction * ($to - $from)}]
    return [expr {$begin + ($level - $from) / ($to - $from) * ($end - $begin)}]
}

# Read the fields of a template
proc fields {template} {
    set channel [open [file join $::prodera::deck::root decks $template]]
    set text [read $channel]
    close $channel
    set names {}
    foreach {-> name} [regexp -all -inline {\{\{([A-Z_]+)\}\}} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Test the ramp
puts "deck: ramp"

test deck-ramp-1 {rising ramp: 20 to 80 % equals the transition} -body {
    set points [::prodera::deck::ramp 0 1.2 1.0 0.1]
    set early [crossing $points 0.2]
    set late [crossing $points 0.8]
    list [near [expr {$late - $early}] 0.1] [near [expr {($early + $late) / 2.0}] 1.0] \
        [lindex $points 1] [lindex $points 3]
} -result {1 1 0 1.2}

test deck-ramp-2 {falling ramp: 80 to 20 % equals the transition} -body {
    set points [::prodera::deck::ramp 1.2 0 2.5 0.37]
    set early [crossing $points 0.2]
    set late [crossing $points 0.8]
    list [near [expr {$late - $early}] 0.37] [near [expr {($early + $late) / 2.0}] 2.5] \
        [expr {[lindex $points 0] < [lindex $points 2]}]
} -result {1 1 1}

# Test the PWL list
# A 0.06 ns transition gives a 0.1 ns ramp, so each edge spans time -/+ 0.05 ns.
puts "deck: pwl"

test deck-pwl-1 {two edges} -body {
    ::prodera::deck::pwl 0 {{1.0 0.06 1.2} {3.0 0.06 0}}
} -result {0n 0 0.95n 0 1.05n 1.2 2.95n 1.2 3.05n 0 1000n 0}

test deck-pwl-2 {edges out of order are sorted} -body {
    ::prodera::deck::pwl 0 {{3.0 0.06 0} {1.0 0.06 1.2}}
} -result {0n 0 0.95n 0 1.05n 1.2 2.95n 1.2 3.05n 0 1000n 0}

test deck-pwl-3 {edge that starts before the last one ends} -body {
    lindex [failure {::prodera::deck::pwl 0 {{1.0 0.6 1.2} {1.2 0.6 0}}}] 0
} -result {PRODERA DECK}

test deck-pwl-4 {edge that starts before 0 ns} -body {
    lindex [failure {::prodera::deck::pwl 0 {{0.01 0.6 1.2}}}] 0
} -result {PRODERA DECK}

test deck-pwl-5 {edge to the same level is skipped} -body {
    ::prodera::deck::pwl 0 {{1.0 0.06 0} {3.0 0.06 1.2}}
} -result {0n 0 2.95n 0 3.05n 1.2 1000n 1.2}

test deck-pwl-6 {no edges holds the start level} -body {
    ::prodera::deck::pwl 1.2 {}
} -result {0n 1.2 1000n 1.2}

# Test the template filler
puts "deck: render"

test deck-render-1 {missing template} -body {
    lassign [failure {::prodera::deck::render cell_nothere.sp {}}] code message
    list $code [string match *cell_nothere.sp* $message]
} -result {{PRODERA DECK} 1}

test deck-render-2 {field left unfilled} -body {
    set names [fields cell.sp]
    set values [dict create]
    foreach name [lrange $names 0 end-1] {
        dict set values $name "value_of_$name"
    }
    lassign [failure {::prodera::deck::render cell.sp $values}] code message
    list [expr {[llength $names] > 1}] $code [string match "*no value for [lindex $names end]" $message]
} -result {1 {PRODERA DECK} 1}

test deck-render-3 {every field filled} -body {
    set names [fields cell.sp]
    set values [dict create]
    foreach name $names {
        dict set values $name "value_of_$name"
    }
    set text [::prodera::deck::render cell.sp $values]
    set missing [lmap name $names {
        if {[string first "value_of_$name" $text] >= 0} continue
        set name
    }]
    list [string first "\{\{" $text] $missing
} -result {-1 {}}

cleanupTests

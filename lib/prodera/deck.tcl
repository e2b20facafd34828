# Deck templates and stimuli

package require prodera::kit

namespace eval ::prodera::deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Fill a template from decks/ with a dict of {{NAME}} values
proc ::prodera::deck::render {template values} {
    variable root
    set path [file join $root decks $template]
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA DECK} "deck template $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set map {}
    dict for {name value} $values {
        lappend map "{{$name}}" $value
    }
    set text [string map $map $text]

    # Refuse a template field that nothing filled
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        return -code error -errorcode {PRODERA DECK} "deck template $template: no value for $missing"
    }
    return $text
}

# Node name of a port
proc ::prodera::deck::node {port} {
    return [string tolower $port]
}

# PWL points of a straight ramp through 50 % at time (ns)
#
# The ramp runs from rail to rail over transition/0.6, so that its 20 to 80 %
# time equals the Liberty transition.
proc ::prodera::deck::ramp {from to time transition} {
    set half [expr {$transition / 0.6 / 2.0}]
    return [list [expr {$time - $half}] $from [expr {$time + $half}] $to]
}

# Full duration of a ramp of this transition (ns)
proc ::prodera::deck::ramp_length {transition} {
    return [expr {$transition / 0.6}]
}

# PWL value list for alter, from a start level and a list of {time transition level}
proc ::prodera::deck::pwl {start edges} {
    set points [list 0 $start]
    set level $start
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time transition next
        if {$next == $level} {
            continue
        }
        lassign [ramp $level $next $time $transition] begin from end to
        if {$begin <= [lindex $points end-1]} {
            return -code error -errorcode {PRODERA DECK} \
                "edges overlap or start before 0 ns: $edges"
        }
        lappend points $begin $from $end $to
        set level $next
    }
    lappend points [expr {max(1e3, [lindex $points end-1] + 1.0)}] $level

    # Write times in ns, as ngspice reads bare numbers in seconds
    set words {}
    foreach {time volts} $points {
        lappend words [format %.6gn $time] [format %.6g $volts]
    }
    return $words
}

# The alter command that sets a source's PWL
proc ::prodera::deck::alter_source {pin words} {
    return "alter @v[node $pin]\[pwl\] = \[ [join $words] \]"
}

# Circuit fields of the cell template for one corner and cell
proc ::prodera::deck::circuit {cell corner section title plan} {
    set entry [::prodera::kit::corner $corner]
    set paths [::prodera::kit::paths]
    set vdd [dict get $entry vdd]
    set subckt [::prodera::kit::subckt [dict get $cell name]]

    set sources {}
    set ports {}
    foreach port [dict get $subckt ports] {
        lappend ports [node $port]
        if {$port in [dict get $cell inputs]} {
            lappend sources "v[node $port] [node $port] 0 pwl(0 0 1 0)"
        }
    }
    set loads {}
    foreach pin [dict get $cell outputs] {
        lappend loads "cload_[node $pin] [node $pin] 0 1f"
    }
    set init {}
    set count 0
    foreach node [dict get $cell storage] {
        lappend init "vinitlevel$count initlevel$count 0 pwl(0 0 1 0)"
        lappend init "binit$count xdut.$node 0 i=v(initgate)*(v(xdut.$node)-v(initlevel$count))"
        incr count
    }
    set planText [join [lmap line [split $plan \n] {string cat "* plan: " $line}] \n]
    return [render cell.sp [dict create \
        TITLE $title \
        MODELS [file join [dict get $paths models] cornerMOSlv.lib] \
        SECTION $section \
        TEMP [dict get $entry temp] \
        SUBCKT [dict get $subckt text] \
        VDD $vdd \
        SOURCES [join $sources \n] \
        PORTS [join $ports] \
        CELL [dict get $cell name] \
        LOADS [join $loads \n] \
        INIT [join $init \n] \
        PLAN $planText]]
}

package provide prodera::deck 0.1

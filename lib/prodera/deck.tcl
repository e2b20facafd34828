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

# Nodes held through the operating point: {netlist node, deck node} pairs
#
# A cell with storage holds every node of its netlist but the supplies and
# the inputs, which the sources drive. Internal nodes are reached inside the
# instance and outputs at the top level.
proc ::prodera::deck::held {cell} {
    if {![llength [dict get $cell storage]]} {
        return {}
    }
    set subckt [::prodera::kit::subckt [dict get $cell name]]
    set supplies [Supplies $cell [dict get $subckt ports]]
    set found {}
    foreach node [::prodera::kit::nodes [dict get $subckt text]] {
        if {$node in [dict get $cell inputs] || $node in $supplies} {
            continue
        }
        if {$node in [dict get $cell outputs]} {
            lappend found [list $node [node $node]]
        } else {
            lappend found [list $node xdut.[node $node]]
        }
    }
    set missing [uncovered [::prodera::kit::nodes [dict get $subckt text]] \
        [lmap entry $found {lindex $entry 0}] [dict get $cell inputs] $supplies]
    if {[llength $missing]} {
        return -code error -errorcode {PRODERA CELL} \
            "[dict get $cell name]: the held nodes leave out [join $missing {, }]"
    }
    return $found
}

# Ports of a subcircuit that are neither inputs nor outputs
proc ::prodera::deck::Supplies {cell ports} {
    return [lmap port $ports {
        if {$port in [dict get $cell inputs] || $port in [dict get $cell outputs]} continue
        set port
    }]
}

# Nodes of a netlist that a list of held nodes leaves out
#
# Every node must be held, driven as an input or be a supply.
proc ::prodera::deck::uncovered {nodes held inputs supplies} {
    return [lmap node $nodes {
        if {$node in $held || $node in $inputs || $node in $supplies} continue
        set node
    }]
}

# Whether the held nodes of a cell's deck share one gate
#
# A cell whose runs start from the voltages of its conditioning runs holds
# every node in every run, so one gate serves them all and saves a source a
# node. Conditioning runs, the gate's own cycles and the start studies hold
# the storage nodes alone and keep a gate a node (cells without starts, or
# with gates separate).
proc ::prodera::deck::shared {cell} {
    if {[dict exists $cell gates] && [dict get $cell gates] eq "separate"} {
        return 0
    }
    return [dict exists $cell starts]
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
    set shared [shared $cell]
    if {$shared && [llength [held $cell]]} {
        lappend init "vinitgate initgate 0 pwl(0 0 1 0)"
    }
    foreach pair [held $cell] {
        set node [lindex $pair 1]
        set gate [expr {$shared ? "initgate" : "initgate$count"}]
        lappend init "vinitlevel$count initlevel$count 0 pwl(0 0 1 0)"
        if {!$shared} {
            lappend init "vinitgate$count initgate$count 0 pwl(0 0 1 0)"
        }
        lappend init "binit$count $node 0 i=v($gate)*(v($node)-v(initlevel$count))"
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

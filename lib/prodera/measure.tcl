# Cell measurements in ngspice

package require prodera::kit
package require prodera::deck
package require prodera::ngspice
package require prodera::search

namespace eval ::prodera::measure {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Maximum time step of each run kind (ns), from the convergence study in
    # reports/convergence.md
    variable steps {delay 0.01 constraint 0.01 capacitance 0.01}

    # Time before the first edge, so that the held storage nodes are let go
    variable lead 0.02

    # Separation of the setup reference run (ns)
    variable reference 2.0

    # Time that the clock of a clock-gate run stays at its high rail between
    # the end of its rising ramp and the start of its falling ramp (ns)
    variable high 0.5

    # Time after the closing edge of a latch at which Q must hold the
    # captured value (ns), from the latch criterion of the specification
    variable latched 1.0
}

# Name of a constraint arc in results, start keys and gate records
#
# Two arcs of a cell may share a timing type (GATE and SCE setup_rising of a
# clock gate), so the name carries the constrained pin and any when.
proc ::prodera::measure::arc_name {arc} {
    set name [dict get $arc pin]
    if {[dict exists $arc when]} {
        append name .when_[string map {! not_ & _and_ * _and_ | _or_ + _or_ ^ _xor_ ( "" ) "" " " ""} [dict get $arc when]]
    }
    return $name.[dict get $arc type]
}

# Read a cell description from cells/
proc ::prodera::measure::cell {name} {
    variable root
    set path [file join $root cells $name.tcl]
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA CELL} "no description of $name in $path"
    }
    set reader [interp create -safe]
    try {
        $reader eval {
            proc cell {name body} {
                set ::description [dict merge $body [dict create name $name]]
            }
        }
        set handle [open $path]
        $reader eval [read $handle]
        close $handle
        set description [$reader eval {set ::description}]
    } finally {
        interp delete $reader
    }
    if {[dict get $description name] ne $name} {
        return -code error -errorcode {PRODERA CELL} "$path describes [dict get $description name], not $name"
    }
    foreach key {inputs outputs functions group storage capacitance cases arcs constraints} {
        if {![dict exists $description $key]} {
            return -code error -errorcode {PRODERA CELL} "$path has no $key"
        }
    }
    return $description
}

# Operating figures of a corner: supply and threshold voltages
proc ::prodera::measure::context {corner} {
    set entry [::prodera::kit::corner $corner]
    set vdd [dict get $entry vdd]
    set thresholds [::prodera::kit::thresholds $corner]
    set context [dict create corner $corner vdd $vdd]
    foreach {name key} {
        input input_threshold_pct_rise
        output output_threshold_pct_rise
        lower slew_lower_threshold_pct_rise
        upper slew_upper_threshold_pct_rise
    } {
        dict set context $name [expr {$vdd * [dict get $thresholds $key] / 100.0}]
    }
    dict set context derate [dict get $thresholds slew_derate_from_library]

    # Take the first transition and load of the kit's delay index
    set template [::prodera::kit::template $corner TIMING_DELAY_7x7ds1]
    dict set context first_transition [lindex [dict get $template index_1] 0]
    dict set context first_load [lindex [dict get $template index_2] 0]
    return $context
}

# Maximum step of a run kind (ns)
proc ::prodera::measure::step {kind} {
    variable steps
    return [dict get $steps $kind]
}

# Level of a logic value at a corner
proc ::prodera::measure::level {context value} {
    return [expr {$value ? [dict get $context vdd] : 0.0}]
}

# Voltages that a run of a case holds through the operating point
#
# A cell whose job attached start voltages (see ::prodera::char::starts)
# takes those of the case; a cell with start dc holds only its storage nodes,
# at the case's logic levels. key names the case: delay.CASE,
# capacitance.INDEX or constraint.NAME.EDGE.
proc ::prodera::measure::start {cell context key state} {
    if {![llength [dict get $cell storage]]} {
        return {}
    }
    if {[dict exists $cell starts $key]} {
        return [dict get $cell starts $key]
    }
    if {![dict exists $cell start] || [dict get $cell start] ne "dc"} {
        return -code error -errorcode {PRODERA CELL} \
            "[dict get $cell name]: no start voltages for $key from a conditioning run"
    }
    set volts [dict create]
    foreach node [dict get $cell storage] {
        if {![dict exists $state $node]} {
            return -code error -errorcode {PRODERA CELL} \
                "[dict get $cell name]: the case gives no level for storage node $node"
        }
        dict set volts xdut.[::prodera::deck::node $node] [level $context [dict get $state $node]]
    }
    return $volts
}

# Commands that set every source, load and held node of one run
#
# edges is a dict pin -> list of {time transition level}; other inputs stay
# at their level in levels. loads is a dict output -> load (pF), or one load
# for every output. held is a dict deck node -> volts of the nodes held
# through the operating point; the other held nodes are let free. Every run
# sets all of them, so a run never depends on the one before.
proc ::prodera::measure::setup {cell context levels edges held loads} {
    set commands {}
    foreach pin [dict get $cell inputs] {
        if {[dict exists $edges $pin]} {
            set pinEdges [dict get $edges $pin]
            set start [expr {![lindex $pinEdges 0 2]}]
        } elseif {[dict exists $levels $pin]} {
            set pinEdges {}
            set start [dict get $levels $pin]
        } else {
            return -code error -errorcode {PRODERA CELL} \
                "[dict get $cell name]: no level for input $pin"
        }
        set voltEdges [lmap edge $pinEdges {
            lassign $edge time transition value
            list $time $transition [level $context $value]
        }]
        lappend commands [::prodera::deck::alter_source $pin \
            [::prodera::deck::pwl [level $context $start] $voltEdges]]
    }
    foreach pin [dict get $cell outputs] {
        set load [expr {[llength $loads] == 1 ? $loads : [dict get $loads $pin]}]
        lappend commands "alter cload_[::prodera::deck::node $pin] = [format %.6g [expr {$load * 1e-12}]]"
    }
    set count 0
    set nodes {}
    set shared [::prodera::deck::shared $cell]
    foreach entry [::prodera::deck::held $cell] {
        set node [lindex $entry 1]
        lappend nodes $node
        if {[dict exists $held $node]} {
            set volts [format %.6g [dict get $held $node]]
            set gate 1
        } elseif {$shared} {
            return -code error -errorcode {PRODERA CELL} \
                "[dict get $cell name]: the deck holds every node by one gate, but the run gives no voltage for $node"
        } else {
            set volts 0
            set gate 0
        }
        lappend commands "alter @vinitlevel$count\[pwl\] = \[ 0 $volts 1 $volts \]"
        if {!$shared} {
            lappend commands "alter @vinitgate$count\[pwl\] = \[ 0 $gate 2e-12 $gate 6e-12 0 1 0 \]"
        }
        incr count
    }
    if {$shared && $count} {
        lappend commands "alter @vinitgate\[pwl\] = \[ 0 1 2e-12 1 6e-12 0 1 0 \]"
    }
    foreach node [dict keys $held] {
        if {$node ni $nodes} {
            return -code error -errorcode {PRODERA CELL} \
                "[dict get $cell name]: $node is not a held node of the cell"
        }
    }
    return $commands
}

# Run the commands of one transient
#
# ngspice 45 can stop with "Timestep too small" at the very end of a
# transient after the whole window was simulated. Such a run is repeated
# once with the window 1 ps longer; a second failure stands.
proc ::prodera::measure::Simulate {session commands} {
    try {
        return [::prodera::ngspice::run $session $commands]
    } trap {PRODERA NGSPICE} {message} {
        if {![string match -nocase "*timestep too small*" $message]} {
            return -code error -errorcode {PRODERA NGSPICE} $message
        }
    }
    set position [lsearch -regexp $commands {^tran }]
    if {$position < 0 || ![regexp {^tran (\S+) ([0-9.e+-]+)n (.*)$} [lindex $commands $position] -> step stop rest]} {
        return -code error -errorcode {PRODERA NGSPICE} $message
    }
    lset commands $position [format "tran %s %.6gn %s" $step [expr {$stop + 0.001}] $rest]
    return [::prodera::ngspice::run $session $commands]
}

# Nodes that a cell's runs save, with the held nodes where all is 1
proc ::prodera::measure::saved {cell {all 0}} {
    set nodes {}
    foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
        lappend nodes [::prodera::deck::node $pin]
    }
    if {$all} {
        foreach entry [::prodera::deck::held $cell] {
            if {[lindex $entry 1] ni $nodes} {
                lappend nodes [lindex $entry 1]
            }
        }
    }
    foreach pin [dict get $cell inputs] {
        lappend nodes "v[::prodera::deck::node $pin]#branch"
    }
    return "save [join $nodes]"
}

# Stimulus of a conditioning clock cycle
#
# The cycle starts with the storage nodes held at the case's logic levels
# and the inputs at their history levels (the case's start levels where
# history names none). The clock pulses high for pulse ns; 0.2 ns after it
# falls, every input whose start level differs from its history level
# switches to it, the clock too where it starts high. All edges have the
# given transition. Returns a dict: offset (the end of the gap after the
# pulse, ns), edges and steady levels as setup takes them, and held.
proc ::prodera::measure::history {cell context case levels transition pulse gap} {
    variable lead
    set clock [dict get $cell clock]
    set rise [expr {$lead + 0.2}]
    set fall [expr {$rise + $pulse}]
    set switch [expr {$fall + 0.2}]
    set offset [expr {$fall + $gap}]
    if {$switch >= $offset} {
        return -code error -errorcode {PRODERA INPUT} "conditioning gap $gap ns ends before the inputs switch"
    }
    set before [expr {[dict exists $case history] ? [dict get $case history] : {}}]
    set edges [dict create $clock [list [list $rise $transition 1] [list $fall $transition 0]]]
    if {[dict get $levels $clock]} {
        dict lappend edges $clock [list $switch $transition 1]
    }
    set steady [dict create]
    dict for {pin value} $levels {
        if {$pin eq $clock} {
            continue
        }
        set old [expr {[dict exists $before $pin] ? [dict get $before $pin] : $value}]
        if {$old != $value} {
            dict set edges $pin [list [list $switch $transition $value]]
        } else {
            dict set steady $pin $value
        }
    }
    set held [dict create]
    foreach node [dict get $cell storage] {
        dict set held xdut.[::prodera::deck::node $node] [level $context [dict get $case state $node]]
    }
    return [dict create offset $offset edges $edges steady $steady held $held]
}

# Conditioning run of one case: the voltage of every held node after a clock cycle
#
# The voltages are read at the end of the gap (see history), and the storage
# nodes must then hold the case's levels within 10 % of the supply.
proc ::prodera::measure::condition {session cell context case levels transition pulse gap} {
    set cycle [history $cell $context $case $levels $transition $pulse $gap]
    set stop [dict get $cycle offset]
    set commands [setup $cell $context [dict get $cycle steady] [dict get $cycle edges] [dict get $cycle held] \
        [dict get $context first_load]]
    lappend commands [format "tran 1p %.6gn 0 %.6gn" $stop [step delay]]
    set at [format %.6gn [expr {$stop - 0.001}]]
    set nodes [lmap entry [::prodera::deck::held $cell] {lindex $entry 1}]
    set count 0
    foreach node $nodes {
        lappend commands "meas tran ph$count find v($node) at=$at" "echo \"$node = \$&ph$count\""
        incr count
    }
    lappend commands "destroy all"
    set values [Simulate $session $commands]
    set voltages [dict create]
    foreach node $nodes {
        dict set voltages $node [::prodera::ngspice::value $values $node]
    }

    # Refuse a run that did not write the case's state
    set vdd [dict get $context vdd]
    foreach node [dict get $cell storage] {
        set want [level $context [dict get $case state $node]]
        set got [dict get $voltages xdut.[::prodera::deck::node $node]]
        if {abs($got - $want) > 0.1 * $vdd} {
            return -code error -errorcode {PRODERA STATE} \
                [format "%s: the conditioning run ends with %s at %.3f V, not %.3f V" [dict get $cell name] $node $got $want]
        }
    }
    return $voltages
}

# Thresholds of an output edge: {start middle end} volts in time order
proc ::prodera::measure::marks {context edge} {
    set lower [dict get $context lower]
    set upper [dict get $context upper]
    if {$edge eq "rise"} {
        return [list $lower [dict get $context output] $upper]
    }
    return [list $upper [dict get $context output] $lower]
}

# One delay run: an edge on the related pin, every output of the case measured
#
# Returns a dict with, for each output measured, OUT.delay, OUT.transition
# and OUT.finish (the last threshold crossing after the input's 50 %), and the
# charge drawn from the related pin's source. window is the time after the
# input's 50 % crossing that the run covers (ns). With pin, only that output
# is measured (see Loads).
proc ::prodera::measure::delay_run {session cell context name transition load window {pin ""}} {
    variable lead
    set case [dict get $cell cases $name]
    set loads [Loads $cell $context $case $load $pin]
    set related [dict get $case related]
    set edge [dict get $case edge]
    set ramp [::prodera::deck::ramp_length $transition]
    set middle [expr {$lead + $ramp / 2.0}]
    set stop [expr {$middle + $window}]
    set final [expr {$edge eq "rise"}]

    set commands [setup $cell $context [dict get $case levels] \
        [dict create $related [list [list $middle $transition $final]]] \
        [start $cell $context delay.$name [dict get $case state]] $loads]
    lappend commands [format "tran 1p %.6gn 0 %.6gn" $stop [step delay]]

    # Measure each output against the input's 50 % crossing
    set input [dict get $context input]
    set node [::prodera::deck::node $related]
    set names {}
    set outputs [dict get $case outputs]
    if {$pin ne ""} {
        set outputs [list $pin [dict get $outputs $pin]]
    }
    foreach {pin direction} $outputs {
        lassign [marks $context $direction] first half last
        set out [::prodera::deck::node $pin]
        set fall [expr {$direction eq "rise" ? "rise" : "fall"}]
        lappend commands \
            "meas tran pd trig v($node) val=$input $edge=1 targ v($out) val=$half $fall=1 td=[format %.6gn $lead]" \
            "echo \"$pin.delay = \$&pd\"" \
            "meas tran pt trig v($out) val=$first $fall=1 td=[format %.6gn $lead] targ v($out) val=$last $fall=1 td=[format %.6gn $lead]" \
            "echo \"$pin.transition = \$&pt\"" \
            "meas tran pf when v($out)=$last $fall=1 td=[format %.6gn $lead]" \
            "echo \"$pin.finish = \$&pf\""
        lappend names $pin
    }
    lappend commands \
        "meas tran pq integ v${node}#branch from=[format %.6gn $lead] to=[format %.6gn $stop]" \
        "echo \"charge = \$&pq\"" \
        "destroy all"
    set values [Simulate $session $commands]

    # Convert to ns and the library's slew measure
    set result [dict create]
    foreach pin $names {
        set delay [::prodera::ngspice::value $values $pin.delay]
        set slew [::prodera::ngspice::value $values $pin.transition]
        set finish [::prodera::ngspice::value $values $pin.finish]
        dict set result $pin.delay [expr {$delay * 1e9}]
        dict set result $pin.transition [expr {$slew * 1e9 / [dict get $context derate]}]
        dict set result $pin.finish [expr {$finish * 1e9 - $middle}]
    }
    dict set result charge [expr {abs([::prodera::ngspice::value $values charge]) * 1e12}]
    return $result
}

# Load of every output of a delay run
#
# With pin, that output carries load and every other output the first load of
# the index, as a timer looks a pin's delay up from its own load alone.
# Without, every output carries load.
proc ::prodera::measure::Loads {cell context case load pin} {
    if {$pin eq ""} {
        return $load
    }
    if {![dict exists [dict get $case outputs] $pin]} {
        return -code error -errorcode {PRODERA CELL} "[dict get $cell name]: the case does not measure output $pin"
    }
    set loads [dict create]
    foreach output [dict get $cell outputs] {
        dict set loads $output [expr {$output eq $pin ? $load : [dict get $context first_load]}]
    }
    return $loads
}

# Delay run that widens its window until every output finishes
#
# Without a window from the nominal run, the window starts from a guess that
# grows with ramp and load. It doubles at most three times.
proc ::prodera::measure::delay_point {session cell context name transition load {window ""} {pin ""}} {
    if {$window eq ""} {
        set window [expr {[::prodera::deck::ramp_length $transition] / 2.0 + 0.2 + 8.0 * $load}]
    }
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        try {
            return [delay_run $session $cell $context $name $transition $load $window $pin]
        } trap {PRODERA VALUE} {message} {
            set window [expr {2.0 * $window}]
        }
    }
    return -code error -errorcode {PRODERA VALUE} \
        "[dict get $cell name] $name at transition $transition ns, load $load pF: $message"
}

# Pin capacitance of one capacitance case (pF): charge over the swing
proc ::prodera::measure::capacitance_point {session cell context index transition load} {
    variable lead
    set case [lindex [dict get $cell capacitance] $index]
    set pin [dict get $case pin]
    set edge [dict get $case edge]
    set ramp [::prodera::deck::ramp_length $transition]
    set middle [expr {$lead + $ramp / 2.0}]
    set stop [expr {$middle + $ramp + 0.5}]

    set commands [setup $cell $context [dict get $case levels] \
        [dict create $pin [list [list $middle $transition [expr {$edge eq "rise"}]]]] \
        [start $cell $context capacitance.$index [dict get $case state]] $load]
    set node [::prodera::deck::node $pin]
    lappend commands \
        [format "tran 1p %.6gn 0 %.6gn" $stop [step capacitance]] \
        "meas tran pq integ v${node}#branch from=[format %.6gn $lead] to=[format %.6gn $stop]" \
        "echo \"charge = \$&pq\"" \
        "destroy all"
    set values [Simulate $session $commands]
    return [expr {abs([::prodera::ngspice::value $values charge]) * 1e12 / [dict get $context vdd]}]
}

# Stimulus of a constraint run: a clock edge at clock50 and a data edge
# separation before it (setup) or after it (hold)
proc ::prodera::measure::constraint_edges {cell arc edge data clock separation} {
    variable lead
    set kind [expr {[string match setup* [dict get $arc type]] ? "setup" : "hold"}]
    set clockEdge [expr {[string match *_rising [dict get $arc type]] ? 1 : 0}]
    set dataRamp [::prodera::deck::ramp_length $data]
    set clockRamp [::prodera::deck::ramp_length $clock]

    # Place the clock so that both edges start after the lead time
    set offset [expr {$kind eq "setup" ? -$separation : $separation}]
    set clock50 [expr {$lead + max($clockRamp / 2.0, $dataRamp / 2.0 - $offset)}]
    set data50 [expr {$clock50 + $offset}]
    set final [expr {$edge eq "rise"}]
    return [dict create kind $kind clock50 $clock50 data50 $data50 \
        edges [dict create \
            [dict get $arc related] [list [list $clock50 $clock $clockEdge]] \
            [dict get $arc pin] [list [list $data50 $data $final]]]]
}

# One run of a constraint search; returns a dict {pass margin delay}
#
# Setup passes when the observed output crosses 50 % toward the new value no
# later than 1.1 times the reference delay and ends on that side. Hold passes
# when the output reaches the old value as early, settles within 5 % of its
# rail, and afterwards never strays from that rail by more than 10 % of the
# supply.
#
# nodes, where given, are deck nodes whose first 50 % crossings after the
# start of the data ramp and after the start of the clock ramp the run also
# returns, under crossings as d.NODE and c.NODE, in ns after the data's and
# the clock's 50 % points (empty where a node does not cross).
proc ::prodera::measure::constraint_run {session cell context arc edge data clock load separation reference {cycle ""} {nodes ""}} {
    set plan [constraint_edges $cell $arc $edge $data $clock $separation]
    set criterion [criterion $arc]
    if {$criterion eq "gate"} {
        set plan [GateFall $arc $plan $clock]
    }
    set side [dict get $arc $edge]
    set expect [dict get $side expect]
    set levels [dict get $arc levels]

    # Put a conditioning clock cycle ahead of the measured edges
    if {$cycle eq ""} {
        set held [start $cell $context constraint.[arc_name $arc].$edge [dict get $side state]]
    } else {
        set offset [dict get $cycle offset]
        set edges [dict get $cycle edges]
        dict for {pin pinEdges} [dict get $plan edges] {
            foreach entry $pinEdges {
                lassign $entry time transition value
                dict lappend edges $pin [list [expr {$time + $offset}] $transition $value]
            }
        }
        dict set plan edges $edges
        dict set plan clock50 [expr {[dict get $plan clock50] + $offset}]
        dict set plan data50 [expr {[dict get $plan data50] + $offset}]
        if {[dict exists $plan fall]} {
            dict set plan fall [expr {[dict get $plan fall] + $offset}]
        }
        set levels [dict merge [dict get $cycle steady] $levels]
        set held [dict get $cycle held]
    }
    if {$criterion ne "flop"} {
        if {[llength $nodes]} {
            return -code error -errorcode {PRODERA INPUT} "[dict get $cell name]: internal crossings are measured in flip-flop runs only"
        }
        return [OtherRun $session $cell $context $arc $criterion $expect $plan $levels $held $data $clock $load $reference]
    }
    set clock50 [dict get $plan clock50]
    set data50 [dict get $plan data50]
    set vdd [dict get $context vdd]
    set dataRamp [::prodera::deck::ramp_length $data]
    set clockRamp [::prodera::deck::ramp_length $clock]
    # End the run once its verdict is decided
    if {[dict get $plan kind] eq "setup"} {
        set stop [expr {$clock50 + 1.1 * $reference + 0.1}]
    } else {
        set stop [expr {max($clock50 + 1.1 * $reference, $data50 + $dataRamp / 2.0) + 0.1}]
    }

    set commands [setup $cell $context $levels [dict get $plan edges] $held $load]
    lappend commands [format "tran 1p %.6gn 0 %.6gn" $stop [step constraint]]
    set out [::prodera::deck::node [dict get $arc observe]]
    set direction [expr {$expect ? "rise" : "fall"}]
    set start [format %.6gn [expr {$clock50 - $clockRamp / 2.0}]]
    lappend commands \
        "meas tran pc when v($out)=[dict get $context output] $direction=1 td=$start" \
        "echo \"cross = \$&pc\"" \
        "meas tran pe find v($out) at=[format %.6gn [expr {$stop - 0.001}]]" \
        "echo \"end = \$&pe\""
    if {[dict get $plan kind] eq "hold"} {
        set near [expr {$expect ? 0.95 * $vdd : 0.05 * $vdd}]
        set far [expr {$expect ? "min" : "max"}]
        lappend commands \
            "meas tran ps when v($out)=$near $direction=1 td=$start" \
            "echo \"settle = \$&ps\"" \
            "meas tran pg $far v($out) from=\$&ps to=[format %.6gn $stop]" \
            "echo \"stray = \$&pg\""
    }

    # Measure the crossings of the internal nodes
    set half [dict get $context output]
    set dataStart [format %.6gn [expr {$data50 - $dataRamp / 2.0}]]
    set count 0
    foreach node $nodes {
        lappend commands \
            "meas tran xd$count when v($node)=$half cross=1 td=$dataStart" "echo \"d.$node = \$&xd$count\"" \
            "meas tran xc$count when v($node)=$half cross=1 td=$start" "echo \"c.$node = \$&xc$count\""
        incr count
    }
    lappend commands "destroy all"
    set values [Simulate $session $commands]
    set result [judge [dict get $plan kind] $values $expect $vdd $clock50 $reference]
    if {[llength $nodes]} {
        set crossings [dict create]
        foreach node $nodes {
            foreach {side origin} [list d $data50 c $clock50] {
                set time [expr {[dict exists $values $side.$node] ? [dict get $values $side.$node] : ""}]
                dict set crossings $side.$node [expr {[string is double -strict $time] ? $time * 1e9 - $origin : ""}]
            }
        }
        dict set result crossings $crossings
    }
    return $result
}

# Pass, margin and delay of one constraint run from its measured values
#
# values holds cross and end (seconds, volts) and, for hold, settle and stray.
# Setup and hold both bound the clock-to-output delay at 1.1 times the
# reference delay, and the margin is the time left to that bound. Hold also
# needs the output to settle within 5 % of its rail and to stray from it by
# no more than 10 % of the supply afterwards; a run that strays further fails
# with no margin. A missing crossing or settling is a fail with no margin; a
# missing end or stray value is an error, since the run then says nothing.
proc ::prodera::measure::judge {kind values expect vdd clock50 reference} {
    if {$kind ni {setup hold}} {
        return -code error -errorcode {PRODERA INPUT} "judge: kind is setup or hold, not $kind"
    }
    set end [::prodera::ngspice::value $values end]
    set ended [expr {$expect ? $end > 0.5 * $vdd : $end < 0.5 * $vdd}]
    set crossed [expr {[dict exists $values cross] && [string is double -strict [dict get $values cross]]}]
    if {!$crossed} {
        return [dict create pass 0 margin "" delay ""]
    }
    set delay [expr {[dict get $values cross] * 1e9 - $clock50}]
    set margin [expr {1.1 * $reference - $delay}]
    if {$kind eq "setup"} {
        return [dict create pass [expr {$margin >= 0 && $ended}] margin $margin delay $delay]
    }

    # Refuse an output that never settles or strays after settling
    if {![dict exists $values settle] || ![string is double -strict [dict get $values settle]]} {
        return [dict create pass 0 margin "" delay $delay]
    }
    set rail [expr {$expect ? $vdd : 0.0}]
    set stray [expr {abs([::prodera::ngspice::value $values stray] - $rail)}]
    if {$stray > 0.1 * $vdd} {
        return [dict create pass 0 margin "" delay $delay]
    }
    return [dict create pass [expr {$margin >= 0 && $ended}] margin $margin delay $delay]
}

# Criterion of a constraint arc: flop (the default), latch or gate
proc ::prodera::measure::criterion {arc} {
    if {![dict exists $arc criterion]} {
        return flop
    }
    set criterion [dict get $arc criterion]
    if {$criterion ni {flop latch gate}} {
        return -code error -errorcode {PRODERA CELL} "constraint criterion is flop, latch or gate, not \"$criterion\""
    }
    return $criterion
}

# Add the falling clock edge of a clock-gate run to its stimulus
#
# The clock stays high for the time high between its ramps, so that a run
# covers the whole high phase; plan gains fall (the start of the falling
# ramp, ns).
proc ::prodera::measure::GateFall {arc plan clock} {
    variable high
    set ramp [::prodera::deck::ramp_length $clock]
    set clock50 [dict get $plan clock50]
    set fall50 [expr {$clock50 + $ramp + $high}]
    set related [dict get $arc related]
    set edges [dict get $plan edges]
    dict lappend edges $related [list $fall50 $clock 0]
    dict set plan edges $edges
    dict set plan fall [expr {$fall50 - $ramp / 2.0}]
    return $plan
}

# One run of a latch or clock-gate constraint search; returns a dict {pass margin delay}
#
# plan holds the stimulus with the conditioning cycle already put ahead.
# See judge_latch and judge_gate for the criteria.
proc ::prodera::measure::OtherRun {session cell context arc criterion expect plan levels held data clock load reference} {
    variable latched
    set clock50 [dict get $plan clock50]
    set data50 [dict get $plan data50]
    set kind [dict get $plan kind]
    set vdd [dict get $context vdd]
    set dataRamp [::prodera::deck::ramp_length $data]
    set clockRamp [::prodera::deck::ramp_length $clock]
    set out [::prodera::deck::node [dict get $arc observe]]
    set half [dict get $context output]
    set direction [expr {$expect ? "rise" : "fall"}]
    set clockStart [expr {$clock50 - $clockRamp / 2.0}]
    set commands {}
    if {$criterion eq "latch"} {
        if {$kind eq "setup"} {
            set stop [expr {max($clock50 + $latched, $data50 + 1.1 * $reference) + 0.1}]
            set start [format %.6gn [expr {$data50 - $dataRamp / 2.0}]]
            lappend commands \
                "meas tran pc when v($out)=$half $direction=1 td=$start" \
                "echo \"cross = \$&pc\"" \
                "meas tran pl find v($out) at=[format %.6gn [expr {$clock50 + $latched}]]" \
                "echo \"late = \$&pl\""
        } else {
            set stop [expr {max($clock50 + $latched, $data50 + $dataRamp / 2.0 + 2.0 * $reference)}]
            set far [expr {$expect ? "min" : "max"}]
            lappend commands \
                "meas tran pg $far v($out) from=[format %.6gn $clockStart] to=[format %.6gn $stop]" \
                "echo \"stray = \$&pg\""
        }
    } else {
        set fall [dict get $plan fall]
        set stop [expr {$fall + 0.05}]
        set from [format %.6gn $clockStart]
        set to [format %.6gn $fall]
        if {$expect} {
            lappend commands \
                "meas tran pc when v($out)=$half rise=1 td=$from" \
                "echo \"cross = \$&pc\"" \
                "meas tran pt when v($out)=[expr {0.9 * $vdd}] rise=1 td=$from" \
                "echo \"top = \$&pt\"" \
                "meas tran pm min v($out) from=\$&pt to=$to" \
                "echo \"dip = \$&pm\""
        }
        lappend commands \
            "meas tran pp max v($out) from=$from to=$to" \
            "echo \"peak = \$&pp\""
    }
    set run [setup $cell $context $levels [dict get $plan edges] $held $load]
    lappend run [format "tran 1p %.6gn 0 %.6gn" $stop [step constraint]] {*}$commands "destroy all"
    set values [Simulate $session $run]
    if {$criterion eq "latch"} {
        set trigger [expr {$kind eq "setup" ? $data50 : $clock50}]
        return [judge_latch $kind $values $expect $vdd $trigger $reference]
    }
    return [judge_gate $kind $values $expect $vdd $clock50 $reference [dict get $plan fall]]
}

# Pass, margin and delay of one latch constraint run
#
# Setup: the data edge comes separation before the closing edge of the
# enable. It passes when Q crosses 50 % toward the new value no later than
# 1.1 times the reference data-to-output delay after the data edge's 50 %
# point (trigger), and still lies within 10 % of the supply of the new
# value's rail at the time latched after the closing edge (late). The margin
# is the time left to that bound; a run whose Q does not hold has none.
# values holds cross (seconds) and late (volts).
#
# Hold: the data edge comes separation after the closing edge, and Q, which
# already shows the stored value, passes while it strays from that rail by no
# more than 10 % of the supply (stray, the farthest value after the closing
# edge). It gives no margin: the stray stays near zero on the passing side and
# near the whole swing once Q flips, and a search placed by such a margin
# crawled (see doc/design_review.rst). The delay is empty, since Q does not
# move.
proc ::prodera::measure::judge_latch {kind values expect vdd trigger reference} {
    if {$kind ni {setup hold}} {
        return -code error -errorcode {PRODERA INPUT} "judge_latch: kind is setup or hold, not $kind"
    }
    set rail [expr {$expect ? $vdd : 0.0}]
    if {$kind eq "hold"} {
        set stray [expr {abs([::prodera::ngspice::value $values stray] - $rail)}]
        return [dict create pass [expr {$stray <= 0.1 * $vdd}] margin "" delay ""]
    }
    set late [::prodera::ngspice::value $values late]
    if {![dict exists $values cross] || ![string is double -strict [dict get $values cross]]} {
        return [dict create pass 0 margin "" delay ""]
    }
    set delay [expr {[dict get $values cross] * 1e9 - $trigger}]
    if {abs($late - $rail) > 0.1 * $vdd} {
        return [dict create pass 0 margin "" delay $delay]
    }
    set margin [expr {1.1 * $reference - $delay}]
    return [dict create pass [expr {$margin >= 0}] margin $margin delay $delay]
}

# Pass, margin and delay of one clock-gate constraint run
#
# An enabled gate (expect 1) must raise the gated clock through 50 % no
# later than 1.1 times the reference delay after the clock's 50 % point, and
# keep it at or above 90 % of the supply from its first crossing of 90 %
# (top) until the clock starts to fall (dip, the least value there), so
# that a pulse cut short in the high phase fails; a gated clock that reaches
# 90 % only after the clock starts to fall (fall, ns) has not held. held
# says whether the high phase held. A disabled gate (expect 0) must keep the
# gated clock at or below 10 % of the supply from the start of the clock's
# rise to the start of its fall, and its reference is none.
#
# Neither gives a margin. The gated clock's delay does not move while the
# enable settles before the clock edge, and the run fails at once when it
# does not (the pulse is cut short or never comes), so the time left to the
# delay bound says nothing of the distance to the limit, and Monte Carlo
# searches placed by it crept along (see doc/design_review.rst).
proc ::prodera::measure::judge_gate {kind values expect vdd clock50 reference {fall Inf}} {
    if {$kind ni {setup hold}} {
        return -code error -errorcode {PRODERA INPUT} "judge_gate: kind is setup or hold, not $kind"
    }
    set peak [::prodera::ngspice::value $values peak]
    if {!$expect} {
        return [dict create pass [expr {$peak <= 0.1 * $vdd}] margin "" delay ""]
    }
    set crossed [expr {[dict exists $values cross] && [string is double -strict [dict get $values cross]]}]
    set topped [expr {[dict exists $values top] && [string is double -strict [dict get $values top]]}]
    set delay [expr {$crossed ? [dict get $values cross] * 1e9 - $clock50 : ""}]
    set timely [expr {$crossed && 1.1 * $reference - $delay >= 0}]
    set held 0
    if {$topped && [dict get $values top] * 1e9 < $fall} {
        set dip [::prodera::ngspice::value $values dip]
        set held [expr {$dip >= 0.9 * $vdd * (1 - 1e-9)}]
    }
    return [dict create pass [expr {$timely && $held}] margin "" delay $delay held $held]
}

# Reference delay of a setup arc: data edge 2 ns before the clock
#
# A disabled clock-gate side has no delay to refer to: its reference is
# none, and no run is made. nominal, where known, is the nominal reference
# delay of the point; the run of a draw then ends 1.43 times it plus 0.1 ns
# after the clock's 50 % point instead of after a guess that grows with the
# clock ramp.
proc ::prodera::measure::reference {session cell context arc edge data clock load {cycle ""} {nominal ""}} {
    if {[criterion $arc] eq "gate" && ![dict get $arc $edge expect]} {
        return none
    }
    return [dict get [reference_run $session $cell $context $arc $edge $data $clock $load $cycle $nominal] delay]
}

# Reference run of a setup arc: its delay and, for nodes, their crossings
#
# Returns a dict of delay (ns) and crossings as constraint_run gives them.
proc ::prodera::measure::reference_run {session cell context arc edge data clock load {cycle ""} {nominal ""} {nodes ""}} {
    variable reference
    if {$nominal ne ""} {
        if {![string is double -strict $nominal] || $nominal <= 0} {
            return -code error -errorcode {PRODERA INPUT} "reference: the nominal reference delay is not a positive number: \"$nominal\""
        }
        set guess [expr {1.3 * $nominal}]
    } else {
        set guess [expr {[::prodera::deck::ramp_length $clock] / 2.0 + 1.0}]
    }
    set result [constraint_run $session $cell $context $arc $edge $data $clock $load $reference $guess $cycle $nodes]
    if {[dict get $result delay] eq ""} {
        return -code error -errorcode {PRODERA VALUE} \
            "[dict get $cell name] [arc_name $arc] $edge: no output edge at a $reference ns separation"
    }
    return [dict create delay [dict get $result delay] \
        crossings [expr {[dict exists $result crossings] ? [dict get $result crossings] : {}}]]
}

# Search one constraint value (ns)
#
# start and step come from the nominal result where one is known; the search
# widens its bracket from there until it straddles pass and fail. known holds
# probes of this point already run, each {separation pass margin}.
#
# The margin is the time left to 1.1 times the reference delay; slope is its
# expected change a ns of separation near the limit, which places the second
# probe, and shape a similar search's {trace threshold} (see
# ::prodera::search::Shifted). cycle, where given, is a conditioning clock
# cycle that every run puts ahead of its measured edges (see history).
proc ::prodera::measure::constraint_point {session cell context arc edge data clock load reference start step tolerance {known ""} {slope 1.0} {shape ""} {cycle ""}} {
    return [::prodera::search::threshold [Evaluator $session $cell $context $arc $edge $data $clock $load $reference $cycle] \
        $start $step $tolerance 24 $slope $known $shape]
}

# Search one constraint value of a Monte Carlo draw (ns)
#
# The search starts at the draw's predicted threshold (first) or else at the
# nominal threshold, and places its second probe by the nominal margin
# slope, read from the trace of the nominal search.
proc ::prodera::measure::constraint_draw {session cell context arc edge data clock load reference start trace step tolerance {share ""} {first ""}} {
    return [::prodera::search::draw [Evaluator $session $cell $context $arc $edge $data $clock $load $reference] \
        $start $trace $step $tolerance 16 $share $first]
}

# Command that runs one probe of a constraint point at a separation
proc ::prodera::measure::Evaluator {session cell context arc edge data clock load reference {cycle ""}} {
    set evaluate [list ::prodera::measure::constraint_run $session $cell $context $arc $edge $data $clock $load]
    return [list apply {{evaluate reference cycle separation} {
        {*}$evaluate $separation $reference $cycle
    }} $evaluate $reference $cycle]
}

package provide prodera::measure 0.1

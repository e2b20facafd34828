# Characterisation jobs

package require prodera::kit
package require prodera::deck
package require prodera::ngspice
package require prodera::cache
package require prodera::measure
package require prodera::table
package require prodera::predict

namespace eval ::prodera::char {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Seed bases of the two seed sets and the samples a set
    variable seeds {A 1 B 50000001}
    variable samples 100

    # Midpoint rule: half of the arcs bound, and the most entries an index may reach
    variable refine {pct 2.5 abs 0.001 delay 24 constraint 16}

    # Search brackets (ns) and first steps; a search returns the zero of its
    # margin interpolated inside the last bracket
    variable search {nominal 0.0005 sample 0.001 step 0.005 sample_step 0.003 ramp_share 0.008 steps 24}

    # Sigma grids drawn from the refined indexes
    variable grids {delay 5 constraint 3}

    # Stages and slices of a nominal constraint refinement; a stage is the
    # grid or the midpoint checks of one round
    variable stages {count 10 slices 2}

    # Slices of a nominal build at the committed index, and the share of the
    # inner midpoints that it checks (one in four)
    variable build {slices 2 share 4}

    # Clock pulse of a conditioning run and the gap after it (ns), from the
    # study in reports/conditioning.md
    variable conditioning {pulse 0.5 gap 1.0}

    # Samples of seed set A whose constraint draws are searched from the
    # nominal threshold and calibrate the predicted thresholds of every
    # other draw (not samples 0 to 9, which reports/draws.md checks)
    variable calibration {first 10 count 10}
}

# Run folder of a job
proc ::prodera::char::folder {corner cell tag} {
    variable root
    return [file join $root build run $corner-$cell-$tag]
}

# Name of a table point, with its coordinates
proc ::prodera::char::at {name x y} {
    return [format "%s@%.6g@%.6g" $name $x $y]
}

# Write results as "name = value" lines
proc ::prodera::char::write_results {path results} {
    set handle [open $path w]
    dict for {name value} $results {
        puts $handle "$name = $value"
    }
    close $handle
}

# Read a results file
proc ::prodera::char::read_results {path} {
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA RESULTS} "results file $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            return -code error -errorcode {PRODERA RESULTS} "$path: unreadable line \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

# Run a job through the cache
#
# body is a command prefix called with the session; it fills the namespace
# variables results (a dict, which starts as inherited) and failures (a
# list). The job folder then holds deck.sp, session.log, calibration.log,
# results.txt, failures.txt and cost.txt; with delta, results.txt holds only
# what differs from inherited. cost.txt holds the runs, simulated ns and
# transient iterations of the session, its wall time and the wall time of
# the calibration deck run just before it; a cache hit brings back the cost
# of the run that made the results, marked cached.
proc ::prodera::char::job {folder cell corner section plan body {inherited {}} {all 0} {delta 0}} {
    variable results
    variable failures
    if {[dict exists $cell starts]} {
        lappend plan starts [::prodera::cache::text_hash [dict get $cell starts]]
    }
    prepare $folder $cell $corner $section "[dict get $cell name] at $corner ($section)" $plan

    # Reuse stored results
    set key [key $folder [dict get $cell name] $corner $plan]
    set stored [::prodera::cache::lookup $key]
    if {$stored ne ""} {
        foreach name {results.txt failures.txt cost.txt} {
            if {![file exists [file join $stored $name]]} {
                return -code error -errorcode {PRODERA CACHE} "cache entry $stored has no $name"
            }
            file copy -force [file join $stored $name] [file join $folder $name]
        }
        set cost [::prodera::ngspice::read_cost [file join $folder cost.txt]]
        dict set cost cached 1
        ::prodera::ngspice::write_cost [file join $folder cost.txt] $cost
        puts "cache hit $key for [file tail $folder]"
        return [read_results [file join $folder results.txt]]
    }

    # Time the calibration deck
    set calibration [::prodera::ngspice::calibrate $folder]

    # Run ngspice and keep what it gives
    set started [clock microseconds]
    set session [::prodera::ngspice::start $folder deck.sp]
    set results $inherited
    set failures {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell $all]]
        {*}$body $session
        set cost [::prodera::ngspice::cost $session]
    } finally {
        ::prodera::ngspice::stop $session
    }
    dict set cost seconds [format %.3f [expr {([clock microseconds] - $started) / 1e6}]]
    dict set cost calibration_seconds [format %.3f $calibration]
    dict set cost cached 0
    # Keep only what a stage added or changed, so that no slice's copy of an
    # inherited entry hides another slice's change when the stages are merged
    if {$delta} {
        set results [dict filter $results script {name value} {
            expr {![dict exists $inherited $name] || [dict get $inherited $name] ne $value}
        }]
    }
    write_results [file join $folder results.txt] $results
    set handle [open [file join $folder failures.txt] w]
    foreach line $failures {
        puts $handle $line
    }
    close $handle
    ::prodera::ngspice::write_cost [file join $folder cost.txt] $cost
    ::prodera::cache::store $key [lmap name {results.txt failures.txt cost.txt} {file join $folder $name}]
    return $results
}

# Project files that a job of a cell reads besides its deck
#
# The description and any committed index of the cell under cells/index/.
proc ::prodera::char::inputs {name} {
    variable root
    set path [file join $root cells $name.tcl]
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA CELL} "no description of $name in $path"
    }
    return [concat [list $path] [lsort [glob -nocomplain -type f [file join $root cells index $name.*]]]]
}

# Cache key of a job of a cell at a corner in its prepared run folder
#
# A refinement job writes the committed index and does not read it, so its
# key leaves the index out. The kit's Liberty file of the corner counts,
# since its thresholds, slew derate and first index entries shape every
# measure command.
proc ::prodera::char::key {folder name corner plan} {
    set files [inputs $name]
    if {[lindex $plan 0] eq "refine"} {
        set files [lrange $files 0 0]
    }
    lappend files [::prodera::kit::liberty_file $corner]
    return [::prodera::cache::key $folder deck.sp $files $plan]
}

# Make a run folder afresh with its start-up file and rendered deck.sp
proc ::prodera::char::prepare {folder cell corner section title plan} {
    file delete -force $folder
    ::prodera::ngspice::folder $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [::prodera::deck::circuit $cell $corner $section $title $plan]
    close $handle
}

# Start levels of every run case of a cell: {key case levels}
#
# key is delay.CASE, capacitance.INDEX or constraint.NAME.EDGE as
# ::prodera::measure::start takes it, NAME from ::prodera::measure::arc_name;
# case holds the state and the history of the conditioning run; levels holds
# every input's level before the measured edges.
proc ::prodera::char::cases {cell} {
    set found {}
    dict for {name entry} [dict get $cell cases] {
        set levels [dict get $entry levels]
        dict set levels [dict get $entry related] [expr {[dict get $entry edge] eq "rise" ? 0 : 1}]
        lappend found [list delay.$name $entry $levels]
    }
    set index 0
    foreach entry [dict get $cell capacitance] {
        set levels [dict get $entry levels]
        dict set levels [dict get $entry pin] [expr {[dict get $entry edge] eq "rise" ? 0 : 1}]
        lappend found [list capacitance.$index $entry $levels]
        incr index
    }
    foreach arc [dict get $cell constraints] {
        foreach edge {rise fall} {
            set levels [dict get $arc levels]
            dict set levels [dict get $arc related] [expr {[string match *_rising [dict get $arc type]] ? 0 : 1}]
            dict set levels [dict get $arc pin] [expr {$edge eq "rise" ? 0 : 1}]
            lappend found [list constraint.[::prodera::measure::arc_name $arc].$edge [dict get $arc $edge] $levels]
        }
    }
    return $found
}

# Nominal conditioning job: the start voltages of every case of a sequential cell
#
# A cell without storage gets an empty job, so that every cell has one.
proc ::prodera::char::nominal_conditioning {name corner} {
    variable conditioning
    set cell [::prodera::measure::cell $name]
    set plan [list nominal conditioning $name $corner conditioning $conditioning]
    set section [dict get [::prodera::kit::corner $corner] section]
    return [job [folder $corner $name nominal-conditioning] $cell $corner $section $plan \
        [list ::prodera::char::Conditioning $cell $corner [dict get $conditioning gap]] {} 1]
}

proc ::prodera::char::Conditioning {cell corner gap session} {
    variable conditioning
    variable results
    if {![llength [dict get $cell storage]]} {
        return
    }
    set context [::prodera::measure::context $corner]
    foreach entry [cases $cell] {
        lassign $entry key case levels
        set voltages [::prodera::measure::condition $session $cell $context $case $levels \
            [dict get $context first_transition] [dict get $conditioning pulse] $gap]
        dict for {node volts} $voltages {
            dict set results start.$key.$node $volts
        }
    }
}

# Attach the start voltages of the conditioning job to a sequential cell
#
# A cell without storage is returned as it is.
proc ::prodera::char::conditioned {cell corner} {
    if {![llength [dict get $cell storage]]} {
        return $cell
    }
    set results [read_results [file join [folder $corner [dict get $cell name] nominal-conditioning] results.txt]]
    set starts [dict create]
    set nodes [lmap entry [::prodera::deck::held $cell] {lindex $entry 1}]
    foreach entry [cases $cell] {
        set key [lindex $entry 0]
        foreach node $nodes {
            if {![dict exists $results start.$key.$node]} {
                return -code error -errorcode {PRODERA RESULTS} \
                    "the conditioning run of [dict get $cell name] at $corner has no start.$key.$node"
            }
            dict set starts $key $node [dict get $results start.$key.$node]
        }
    }
    dict set cell starts $starts
    return $cell
}

# Nominal job of delays, transitions and pin capacitances
proc ::prodera::char::nominal_delay {name corner} {
    variable refine
    set cell [conditioned [::prodera::measure::cell $name] $corner]
    set template [::prodera::kit::template $corner TIMING_DELAY_7x7ds1]
    set plan [list nominal delay $name $corner \
        index_1 [dict get $template index_1] index_2 [dict get $template index_2] refine $refine]
    set section [dict get [::prodera::kit::corner $corner] section]
    return [job [folder $corner $name nominal-delay] $cell $corner $section $plan \
        [list ::prodera::char::NominalDelay $cell $corner $template]]
}

proc ::prodera::char::NominalDelay {cell corner template session} {
    variable refine
    variable results
    set context [::prodera::measure::context $corner]
    set index1 [dict get $template index_1]
    set index2 [dict get $template index_2]

    # Measure pin capacitance at the first transition and load
    set count 0
    foreach case [dict get $cell capacitance] {
        set value [::prodera::measure::capacitance_point $session $cell $context $count \
            [lindex $index1 0] [lindex $index2 0]]
        dict set results cap.[dict get $case pin].[dict get $case edge] $value
        incr count
    }

    # Refine the index on every delay and transition
    set evaluate [list ::prodera::char::DelayPoints $session $cell $context]
    set refined [::prodera::table::refine $index1 $index2 $evaluate \
        [dict get $refine pct] [dict get $refine abs] [dict get $refine delay]]
    Refined delay $refined
    SharedPoints $session $cell $context
}

# Nominal runs of the sigma grid with every output at the same load
#
# The Monte Carlo runs load all outputs of a case equally, so that one run
# measures them all; their mean shift is taken against these runs (s.*), not
# against the tables, which load the other outputs with the first load.
# Cases with one output need none.
proc ::prodera::char::SharedPoints {session cell context} {
    variable results
    variable grids
    set transitions [::prodera::table::subset [index $results delay 1] [dict get $grids delay]]
    set loads [::prodera::table::subset [index $results delay 2] [dict get $grids delay]]
    dict for {case entry} [dict get $cell cases] {
        if {[llength [dict get $entry outputs]] < 4} {
            continue
        }
        foreach transition $transitions {
            foreach load $loads {
                set values [::prodera::measure::delay_point $session $cell $context $case $transition $load]
                dict for {key value} $values {
                    dict set results [at s.$case.$key $transition $load] $value
                }
            }
        }
    }
}

# Evaluate delay points for refinement, keeping every figure in the results
#
# Each output is measured in its own run, with the other outputs at the first
# load of the index.
proc ::prodera::char::DelayPoints {session cell context points} {
    variable results
    puts "[dict get $cell name]: [llength $points] delay points"
    set rows {}
    foreach point $points {
        lassign $point transition load
        set row {}
        dict for {case entry} [dict get $cell cases] {
            foreach {pin direction} [dict get $entry outputs] {
                set values [::prodera::measure::delay_point $session $cell $context $case $transition $load "" $pin]
                dict for {key value} $values {
                    dict set results [at d.$case.$key $transition $load] $value
                }
                lappend row [dict get $values $pin.delay] [dict get $values $pin.transition]
            }
        }
        lappend row
        lappend rows $row
    }
    return $rows
}

# Record a refined index and what the midpoint rule left unmet
proc ::prodera::char::Refined {kind refined} {
    variable failures
    variable results
    Indexed $kind [dict get $refined index1] [dict get $refined index2]
    dict set results $kind.rounds [dict get $refined rounds]
    dict set results $kind.evaluated [dict get $refined evaluated]
    dict set results $kind.verified [dict get $refined verified]
    set worst [dict get $refined worst]
    if {[dict size $worst] && [dict get $worst absolute] ne ""} {
        dict set results $kind.worst.percent [dict get $worst percent]
        dict set results $kind.worst.absolute [dict get $worst absolute]
    }
    foreach miss [dict get $refined unmet] {
        lappend failures "unmet $kind midpoint [dict get $miss point] quantity [dict get $miss quantity]: direct [dict get $miss direct], interpolated [dict get $miss interpolated]"
    }
}

# Keep the index of a kind in the results, as index reads it
proc ::prodera::char::Indexed {kind index1 index2} {
    variable results
    foreach axis {1 2} values [list $index1 $index2] {
        set count 0
        foreach value $values {
            dict set results $kind.index$axis.$count $value
            incr count
        }
    }
}

# Index of a kind from results
proc ::prodera::char::index {results kind axis} {
    set values {}
    for {set count 0} {[dict exists $results $kind.index$axis.$count]} {incr count} {
        lappend values [dict get $results $kind.index$axis.$count]
    }
    if {![llength $values]} {
        return -code error -errorcode {PRODERA RESULTS} "results hold no $kind index_$axis"
    }
    return $values
}

# Constraint arcs paired so that a setup and a hold share a draw
#
# A setup arc with data edge e is paired with the hold arc of the same pins
# and the other data edge: both end with the observed output at the same
# level, so one reference run serves both.
proc ::prodera::char::pairs {cell} {
    set found {}
    set used {}
    set arcs [dict get $cell constraints]
    foreach setup $arcs {
        if {![string match setup* [dict get $setup type]]} {
            continue
        }
        foreach edge {rise fall} other {fall rise} {
            set partner ""
            foreach hold $arcs {
                if {[string match hold* [dict get $hold type]]
                    && [dict get $hold pin] eq [dict get $setup pin]
                    && [dict get $hold related] eq [dict get $setup related]
                    && [When $hold] eq [When $setup]
                    && [dict get $hold $other expect] == [dict get $setup $edge expect]} {
                    set partner [list $hold $other]
                    lappend used "[::prodera::measure::arc_name $hold] $other"
                }
            }
            lappend found [list [list $setup $edge] $partner]
        }
    }
    foreach hold $arcs {
        foreach edge {rise fall} {
            if {[string match hold* [dict get $hold type]] && "[::prodera::measure::arc_name $hold] $edge" ni $used} {
                return -code error -errorcode {PRODERA CELL} \
                    "[dict get $cell name]: [::prodera::measure::arc_name $hold] $edge has no setup arc to share a reference run with"
            }
        }
    }
    return $found
}

# Condition of an arc, empty where it has none
proc ::prodera::char::When {arc} {
    return [expr {[dict exists $arc when] ? [dict get $arc when] : ""}]
}

# Start index of a constraint refinement: the kit's constraint index with
# the kit's delay transitions below 0.51636 ns added
proc ::prodera::char::constraint_start {corner} {
    set template [::prodera::kit::template $corner CONSTRAINT_4x4]
    return [lsort -real -unique [concat [dict get $template index_1] {0.0966 0.174 0.3294}]]
}

# Results of the run folders of earlier jobs: {results digest}
proc ::prodera::char::Gathered {corner name tags} {
    set inherited [dict create]
    foreach tag $tags {
        set inherited [dict merge $inherited [read_results [file join [folder $corner $name $tag] results.txt]]]
    }
    return [list $inherited [::prodera::cache::text_hash [join [lsort [lmap {key value} $inherited {list $key $value}]] \n]]]
}

# Setup and hold pair of a cell by its number
proc ::prodera::char::Pair {cell number} {
    set pairs [pairs $cell]
    if {![string is integer -strict $number] || $number < 0 || $number >= [llength $pairs]} {
        return -code error -errorcode {PRODERA INPUT} "[dict get $cell name] has constraint pairs 0 to [expr {[llength $pairs] - 1}], not $number"
    }
    return [lindex $pairs $number]
}

# Refinement job of one setup and hold pair, or of one stage of it
#
# Each pair refines its own index, and the setup and hold of a pair share
# every reference run. The refinement runs in stages, each the grid points or
# the midpoint checks of one round, split into slices that run as separate
# jobs. A stage job goes on from the results of every earlier stage. The job
# without a stage gathers all stages and finishes the refinement itself if the
# stages did not.
proc ::prodera::char::refine_constraint {name corner number {stage ""} {slice ""}} {
    variable refine
    variable search
    variable stages
    set cell [conditioned [::prodera::measure::cell $name] $corner]
    set pair [Pair $cell $number]
    set count [dict get $stages count]
    set slices [dict get $stages slices]
    if {$stage ne "" && (![string is integer -strict $stage] || $stage < 1 || $stage > $count
        || ![string is integer -strict $slice] || $slice < 0 || $slice >= $slices)} {
        return -code error -errorcode {PRODERA INPUT} "stages run from 1 to $count and slices from 0 to [expr {$slices - 1}], not stage $stage slice $slice"
    }
    set delays [::prodera::kit::template $corner TIMING_DELAY_7x7ds1]
    set start [constraint_start $corner]
    set load [lindex [dict get $delays index_2] 0]

    # Gather the results of the earlier stages
    set last [expr {$stage eq "" ? $count : $stage - 1}]
    set tags {}
    for {set earlier 1} {$earlier <= $last} {incr earlier} {
        for {set part 0} {$part < $slices} {incr part} {
            lappend tags refine-constraint-$number-s$earlier-$part
        }
    }
    lassign [Gathered $corner $name $tags] inherited digest

    set plan [list refine constraint $name $corner pair $number index $start load $load refine $refine \
        search $search stage $stage slice $slice slices $slices inherited $digest]
    set section [dict get [::prodera::kit::corner $corner] section]
    set tag refine-constraint-$number[expr {$stage eq "" ? "" : "-s$stage-$slice"}]
    return [job [folder $corner $name $tag] $cell $corner $section $plan \
        [list ::prodera::char::RefineConstraint $cell $corner $pair $start $load $stage $slice] \
        $inherited 0 [expr {$stage ne ""}]]
}

proc ::prodera::char::RefineConstraint {cell corner pair start load stage slice session} {
    variable refine
    variable results
    variable stages
    set context [::prodera::measure::context $corner]
    set evaluate [list ::prodera::char::ConstraintPoints $session $cell $context $pair $load]
    set verify [list ::prodera::char::ConstraintChecks $session $cell $context $pair $load]
    lassign [Known $results $pair] cache checked
    if {$stage eq ""} {
        set refined [::prodera::table::refine $start $start $evaluate \
            [dict get $refine pct] [dict get $refine abs] [dict get $refine constraint] $verify $cache $checked]
        Refined constraint $refined
        return
    }

    # Run this slice's share of the stage's work
    set work [::prodera::table::plan $start $start $cache $checked "" \
        [dict get $refine pct] [dict get $refine abs] [dict get $refine constraint] 1]
    set slices [dict get $stages slices]
    switch -- [dict get $work action] {
        evaluate {
            set points [Block [dict get $work points] $slice $slices]
            if {[llength $points]} {
                {*}$evaluate $points
            }
        }
        verify {
            set items [Share [dict get $work items] $slice $slices]
            if {[llength $items]} {
                {*}$verify $items
            }
        }
    }
    puts "[dict get $cell name]: stage $stage slice $slice, [dict get $work action] in round [expr {[dict exists $work rounds] ? [dict get $work rounds] : [dict get $work result rounds]}]"
}

# Committed constraint index of a cell at a corner
proc ::prodera::char::index_file {name corner} {
    variable root
    return [file join $root cells index $name.$corner.tcl]
}

# Members of a setup and hold pair: {name arc edge}, name as the results use it
proc ::prodera::char::members {pair} {
    return [lmap member [lsearch -all -inline -not -exact $pair {}] {
        lassign $member arc edge
        list c.[::prodera::measure::arc_name $arc].$edge $arc $edge
    }]
}

# Write the committed constraint index of a cell from its refinement jobs
#
# Each pair gets its two index lines and one row of grid values a data
# transition and quantity, in ns as the refinement found them, and the
# refinement's search trace at each point of the sigma grid, whose margins
# place the probes of the Monte Carlo draws there. Values keep every digit,
# so that a build that confirms them starts its draws where the refinement
# would.
proc ::prodera::char::write_index {corner name commit} {
    variable grids
    set cell [::prodera::measure::cell $name]
    set lines [list "# Generated by `bin/prodera index $corner $name` from the refinement jobs of make refine (prodera commit $commit); regenerate it with make refine" \
        "# index PAIR AXIS transitions (ns); row PAIR QUANTITY DATA value at each clock transition (ns);" \
        "# trace PAIR QUANTITY DATA CLOCK probes {separation pass margin} of the refinement's search (ns)"]
    set number 0
    foreach pair [pairs $cell] {
        set results [read_results [file join [folder $corner $name refine-constraint-$number] results.txt]]
        set index1 [index $results constraint 1]
        set index2 [index $results constraint 2]
        lappend lines "index $number 1 $index1" "index $number 2 $index2"
        foreach member [members $pair] {
            set quantity [lindex $member 0]
            foreach x $index1 {
                set row {}
                foreach y $index2 {
                    set key [at $quantity $x $y]
                    if {![dict exists $results $key]} {
                        return -code error -errorcode {PRODERA RESULTS} "the refinement of $name pair $number has no $key"
                    }
                    lappend row [format %.17g [dict get $results $key]]
                }
                lappend lines "row $number $quantity $x [join $row]"
            }
        }
        foreach member [members $pair] {
            set quantity [lindex $member 0]
            foreach x [::prodera::table::subset $index1 [dict get $grids constraint]] {
                foreach y [::prodera::table::subset $index2 [dict get $grids constraint]] {
                    set key [at trace.$quantity $x $y]
                    if {![dict exists $results $key]} {
                        return -code error -errorcode {PRODERA RESULTS} "the refinement of $name pair $number has no $key"
                    }
                    lappend lines "trace $number $quantity $x $y [dict get $results $key]"
                }
            }
        }
        incr number
    }
    set path [index_file $name $corner]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Read a committed constraint index: pair -> {index1 index2 values traces}
#
# values maps each quantity to its table, a row for each data transition,
# and traces each quantity to the refinement's traces by grid point {x y}.
# Every index must rise, every quantity must hold exactly one full row for
# each entry of index 1, and every trace must lie on the grid.
proc ::prodera::char::read_index {path} {
    if {![file readable $path]} {
        return -code error -errorcode {PRODERA INDEX} "no committed constraint index $path: run make refine"
    }
    set lines [split [::prodera::cache::read_file $path] \n]
    set pairs [dict create]
    set rows [dict create]
    set traces [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set where "$path line $number"
        if {![string is list $line] || [llength $line] < 4} {
            return -code error -errorcode {PRODERA INDEX} "$where is no index, row or trace line: $line"
        }
        if {[lindex $line 0] eq "trace"} {
            lassign $line -> pair quantity x y
            set probes [lrange $line 5 end]
            if {![string is digit -strict $pair] || ![::prodera::search::Finite $x] || ![::prodera::search::Finite $y]
                || ![::prodera::search::Wellformed $probes]} {
                return -code error -errorcode {PRODERA INDEX} "$where is no trace of two or more probes {separation pass margin}: $line"
            }
            set point [list [expr {double($x)}] [expr {double($y)}]]
            if {[dict exists $traces $pair $quantity $point]} {
                return -code error -errorcode {PRODERA INDEX} "$where gives the trace of $quantity at $x, $y again"
            }
            dict set traces $pair $quantity $point $probes
            continue
        }
        set numbers [lrange $line [expr {[lindex $line 0] eq "row" ? 4 : 3}] end]
        foreach value [concat $numbers [expr {[lindex $line 0] eq "row" ? [list [lindex $line 3]] : {}}]] {
            if {![::prodera::search::Finite $value]} {
                return -code error -errorcode {PRODERA INDEX} "$where holds \"$value\", not a number"
            }
        }
        lassign $line kind pair
        if {![string is digit -strict $pair]} {
            return -code error -errorcode {PRODERA INDEX} "$where names pair \"$pair\""
        }
        switch -- $kind {
            index {
                set axis [lindex $line 2]
                if {$axis ni {1 2} || [dict exists $pairs $pair index$axis]} {
                    return -code error -errorcode {PRODERA INDEX} "$where gives index \"$axis\" of pair $pair again or no axis 1 or 2"
                }
                foreach low [lrange $numbers 0 end-1] high [lrange $numbers 1 end] {
                    if {$high <= $low} {
                        return -code error -errorcode {PRODERA INDEX} "$where: index $axis of pair $pair does not rise at $low, $high"
                    }
                }
                if {[llength $numbers] < 2} {
                    return -code error -errorcode {PRODERA INDEX} "$where: index $axis of pair $pair has fewer than two entries"
                }
                dict set pairs $pair index$axis [lmap value $numbers {expr {double($value)}}]
            }
            row {
                set quantity [lindex $line 2]
                set x [expr {double([lindex $line 3])}]
                if {[dict exists $rows $pair $quantity $x]} {
                    return -code error -errorcode {PRODERA INDEX} "$where gives row $x of $quantity again"
                }
                dict set rows $pair $quantity $x [lmap value $numbers {expr {double($value)}}]
            }
            default {
                return -code error -errorcode {PRODERA INDEX} "$where is no index, row or trace line: $line"
            }
        }
    }
    if {![dict size $pairs]} {
        return -code error -errorcode {PRODERA INDEX} "$path holds no pair"
    }

    # Fit every quantity's rows to its pair's index
    set found [dict create]
    dict for {pair entry} $pairs {
        if {![dict exists $entry index1] || ![dict exists $entry index2]} {
            return -code error -errorcode {PRODERA INDEX} "$path: pair $pair lacks an index"
        }
        set index1 [dict get $entry index1]
        set index2 [dict get $entry index2]
        if {![dict exists $rows $pair]} {
            return -code error -errorcode {PRODERA INDEX} "$path: pair $pair has no rows"
        }
        set values [dict create]
        dict for {quantity byRow} [dict get $rows $pair] {
            set table {}
            foreach x $index1 {
                if {![dict exists $byRow $x]} {
                    return -code error -errorcode {PRODERA INDEX} "$path: $quantity of pair $pair has no row at $x"
                }
                set row [dict get $byRow $x]
                if {[llength $row] != [llength $index2]} {
                    return -code error -errorcode {PRODERA INDEX} "$path: row $x of $quantity has [llength $row] values for [llength $index2] clock transitions"
                }
                lappend table $row
            }
            if {[dict size $byRow] != [llength $index1]} {
                set extra [lmap x [dict keys $byRow] {expr {$x in $index1 ? [continue] : $x}}]
                return -code error -errorcode {PRODERA INDEX} "$path: $quantity of pair $pair has rows at $extra outside index 1"
            }
            dict set values $quantity $table
        }
        set pairTraces [expr {[dict exists $traces $pair] ? [dict get $traces $pair] : {}}]
        dict for {quantity byPoint} $pairTraces {
            if {![dict exists $values $quantity]} {
                return -code error -errorcode {PRODERA INDEX} "$path: pair $pair has a trace of $quantity but no rows"
            }
            foreach point [dict keys $byPoint] {
                lassign $point x y
                if {[lsearch -exact -real $index1 $x] < 0 || [lsearch -exact -real $index2 $y] < 0} {
                    return -code error -errorcode {PRODERA INDEX} "$path: the trace of $quantity at $x, $y lies off the grid of pair $pair"
                }
            }
        }
        dict set found $pair [dict create index1 $index1 index2 $index2 values $values traces $pairTraces]
    }
    return $found
}

# Committed index of one pair of a cell, with a table for each of its members
proc ::prodera::char::committed {cell corner number} {
    set name [dict get $cell name]
    set path [index_file $name $corner]
    set all [read_index $path]
    if {![dict exists $all $number]} {
        return -code error -errorcode {PRODERA INDEX} "$path has no pair $number: run make refine"
    }
    set entry [dict get $all $number]
    foreach member [members [lindex [pairs $cell] $number]] {
        if {![dict exists $entry values [lindex $member 0]]} {
            return -code error -errorcode {PRODERA INDEX} "$path has no [lindex $member 0] in pair $number: run make refine"
        }
    }
    return $entry
}

# Midpoints of an index, {x y} in order of data and then clock transition
proc ::prodera::char::midpoints {index1 index2} {
    set middles1 [::prodera::table::Midpoints $index1 index1]
    set middles2 [::prodera::table::Midpoints $index2 index2]
    set points {}
    foreach x $middles1 {
        foreach y [concat $index2 $middles2] {
            lappend points [list $x $y]
        }
    }
    foreach x $index1 {
        foreach y $middles2 {
            lappend points [list $x $y]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $points]]
}

# Midpoints that a build checks: {listed rest}
#
# Listed are every midpoint that lies in the first or the last interval of
# either axis and one in four of the others, counted in order of data and
# clock transition; rest are the others, which make refine and the release
# check.
proc ::prodera::char::midpoint_list {index1 index2} {
    variable build
    set middles1 [::prodera::table::Midpoints $index1 index1]
    set middles2 [::prodera::table::Midpoints $index2 index2]
    set ends1 [list [lindex $middles1 0] [lindex $middles1 end]]
    set ends2 [list [lindex $middles2 0] [lindex $middles2 end]]
    set listed {}
    set rest {}
    set count 0
    foreach point [midpoints $index1 $index2] {
        lassign $point x y
        if {$x in $ends1 || $y in $ends2} {
            lappend listed $point
        } elseif {$count % [dict get $build share] == 0} {
            lappend listed $point
            incr count
        } else {
            lappend rest $point
            incr count
        }
    }
    return [list $listed $rest]
}

# Nominal job of one pair at the committed index, or of one part of it
#
# part grid searches a slice of the grid points from their committed values,
# part midpoints checks a slice of the listed midpoints against the grid, and
# part rest a slice of the other midpoints (make release). The job without a
# part gathers the grid and the listed midpoints into the pair's results.
proc ::prodera::char::nominal_constraint {name corner number {part ""} {slice ""}} {
    variable refine
    variable search
    variable build
    set cell [conditioned [::prodera::measure::cell $name] $corner]
    set pair [Pair $cell $number]
    set slices [dict get $build slices]
    if {$part ni {"" grid midpoints rest} || ($part ne "" && (![string is integer -strict $slice] || $slice < 0 || $slice >= $slices))} {
        return -code error -errorcode {PRODERA INPUT} "a nominal constraint part is grid, midpoints or rest with a slice from 0 to [expr {$slices - 1}], not \"$part\" \"$slice\""
    }
    set entry [committed $cell $corner $number]
    set load [lindex [dict get [::prodera::kit::template $corner TIMING_DELAY_7x7ds1] index_2] 0]

    # Gather the grid for the midpoints, and everything for the pair
    set tags {}
    foreach kind [expr {$part eq "grid" ? {} : $part eq "" ? {grid midpoints} : {grid}}] {
        for {set each 0} {$each < $slices} {incr each} {
            lappend tags nominal-constraint-$number-$kind-$each
        }
    }
    lassign [Gathered $corner $name $tags] inherited digest
    set plan [list nominal constraint $name $corner pair $number load $load refine $refine search $search \
        build $build part $part slice $slice inherited $digest]
    set section [dict get [::prodera::kit::corner $corner] section]
    set tag nominal-constraint-$number[expr {$part eq "" ? "" : "-$part-$slice"}]
    return [job [folder $corner $name $tag] $cell $corner $section $plan \
        [list ::prodera::char::NominalConstraint $cell $corner $pair $entry $load $part $slice] \
        $inherited 0 [expr {$part ne ""}]]
}

proc ::prodera::char::NominalConstraint {cell corner pair entry load part slice session} {
    variable build
    variable results
    set context [::prodera::measure::context $corner]
    set index1 [dict get $entry index1]
    set index2 [dict get $entry index2]
    set slices [dict get $build slices]
    lassign [midpoint_list $index1 $index2] listed rest
    switch -- $part {
        grid {
            set points {}
            foreach x $index1 {
                foreach y $index2 {
                    lappend points [list $x $y]
                }
            }
            GridPoints $session $cell $context $pair $load $entry [Block $points $slice $slices]
        }
        midpoints {
            MidpointChecks $session $cell $context $pair $load $index1 $index2 [Share $listed $slice $slices]
        }
        rest {
            MidpointChecks $session $cell $context $pair $load $index1 $index2 [Share $rest $slice $slices]
        }
        default {
            Indexed constraint $index1 $index2
            dict set results constraint.full [llength [dict keys $results full.*]]
            dict set results constraint.checked [llength [dict keys $results check.*]]
            puts "[dict get $cell name]: [dict get $results constraint.full] full searches at the grid, [dict get $results constraint.checked] midpoint checks"
        }
    }
}

# Search grid points from their committed values
#
# The committed value is the least passing separation that the refinement
# found, so the limit lies within one nominal tolerance below it. A pass
# there and a fail one tolerance below close the bracket in two runs and
# give the committed value again; where they do not, a full search goes on
# from both probes and the point is kept as full.NAME. A confirmed point of
# the sigma grid keeps the refinement's trace, since the draws take the
# shape of the margin from it and two probes 0.5 ps apart show next to none
# of it (9.81 runs a draw with such traces at commit 294caa9, 9.22 with
# the refinement's at commit ad9f35c).
proc ::prodera::char::GridPoints {session cell context pair load entry points} {
    variable search
    variable results
    set tolerance [dict get $search nominal]
    puts "[dict get $cell name]: [llength $points] grid points from the committed index"
    foreach point $points {
        lassign $point data clock
        set reference [PointReference $session $cell $context $pair $load $data $clock]
        foreach member [members $pair] {
            lassign $member name arc arcEdge
            set start [Committed $entry $name $data $clock]
            set known {}
            foreach separation [list $start [expr {$start - $tolerance}]] {
                set probe [::prodera::measure::constraint_run $session $cell $context $arc $arcEdge \
                    $data $clock $load $separation $reference]
                lappend known [list $separation [dict get $probe pass] [dict get $probe margin]]
                if {![dict get $probe pass]} {
                    break
                }
            }
            if {[llength $known] == 2 && ![lindex $known 1 1]} {
                set trace $known
                if {[dict exists $entry traces $name [list $data $clock]]} {
                    set trace [dict get $entry traces $name [list $data $clock]]
                }
                set found [dict create value $start lower [lindex $known 1 0] upper $start steps 2 trace $trace]
            } else {
                dict set results [at full.$name $data $clock] 1
                set found [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                    $data $clock $load $reference $start [dict get $search step] $tolerance $known \
                    {*}[NearestShape $results $name $data $clock]]
            }
            Found $name $data $clock $found
        }
    }
}

# Committed value of a quantity at a grid point
proc ::prodera::char::Committed {entry name data clock} {
    set row [lsearch -exact -real [dict get $entry index1] $data]
    set column [lsearch -exact -real [dict get $entry index2] $clock]
    if {$row < 0 || $column < 0} {
        return -code error -errorcode {PRODERA INDEX} "$data, $clock ns is no grid point of the committed index"
    }
    return [lindex [dict get $entry values $name] $row $column]
}

# Table of a quantity at the grid points, from the results
proc ::prodera::char::GridTable {results name index1 index2} {
    set table {}
    foreach x $index1 {
        set row {}
        foreach y $index2 {
            set key [at $name $x $y]
            if {![dict exists $results $key]} {
                return -code error -errorcode {PRODERA RESULTS} "the grid results hold no $key"
            }
            lappend row [dict get $results $key]
        }
        lappend table $row
    }
    return $table
}

# Check midpoints by two probes against the grid
#
# Each quantity is probed at its bilinear estimate from the grid plus the
# refinement bound, which must pass, and minus the bound, which must fail.
# A quantity that does not straddle gets a full search, as in the
# refinement, since the bound of the probes is taken from the estimate and
# can be a little tighter than the midpoint rule on the direct value. A
# direct value outside the rule by more than the nominal search tolerance
# stops the job with the midpoint's name, since the committed index then no
# longer meets it. Two searches of one point may return values up to that
# tolerance apart, and the refinement judged its own search, so a midpoint
# that it passed at the edge of the rule can land just outside it here.
#
# Each midpoint gets a reference run of its own, as in the refinement. A
# reference interpolated from the grid is off by up to 1.7 ps (bilinear) or
# 0.3 ps (cubic along the clock), and near a slow-data hold, where the
# margin moves 0.12 ps a ps of separation, that moves the limit by about
# nine times as much (tests/index.test, index-reference-1).
proc ::prodera::char::MidpointChecks {session cell context pair load index1 index2 points} {
    variable refine
    variable search
    variable results
    set tables [dict create]
    foreach member [members $pair] {
        set name [lindex $member 0]
        dict set tables $name [GridTable $results $name $index1 $index2]
    }
    puts "[dict get $cell name]: [llength $points] midpoint checks"
    set misses {}
    foreach point $points {
        lassign $point data clock
        set reference [PointReference $session $cell $context $pair $load $data $clock]
        foreach member [members $pair] {
            lassign $member name arc arcEdge
            set estimate [::prodera::table::interpolate $index1 $index2 [dict get $tables $name] $data $clock]
            set bound [::prodera::table::bound $estimate [dict get $refine pct] [dict get $refine abs]]
            set known {}
            foreach separation [list [expr {$estimate + $bound}] [expr {$estimate - $bound}]] {
                set probe [::prodera::measure::constraint_run $session $cell $context $arc $arcEdge \
                    $data $clock $load $separation $reference]
                lappend known [list $separation [dict get $probe pass] [dict get $probe margin]]
                if {![dict get $probe pass]} {
                    break
                }
            }
            if {[llength $known] == 2 && ![lindex $known 1 1]} {
                set reply within
            } else {
                set found [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                    $data $clock $load $reference $estimate $bound [dict get $search nominal] $known \
                    {*}[NearestShape $results $name $data $clock]]
                set reply [dict get $found value]
                set allowed [expr {max([dict get $refine pct] / 100.0 * abs($reply), [dict get $refine abs])}]
                if {abs($reply - $estimate) > $allowed + [dict get $search nominal]} {
                    lappend misses [format "%s at %s, %s ns (%.2f ps against the grid's %.2f ps, %.2f ps allowed and %.2f ps of search tolerance)" \
                        $name $data $clock [expr {1000 * $reply}] [expr {1000 * $estimate}] [expr {1000 * $allowed}] \
                        [expr {1000 * [dict get $search nominal]}]]
                }
            }
            dict set results [at check.$name $data $clock] [list $estimate $reply $known]
        }
    }
    if {[llength $misses]} {
        return -code error -errorcode {PRODERA STALE} \
            "[dict get $cell name]: [llength $misses] midpoints of the committed index lie off its interpolation by more than the midpoint rule allows, so the index is stale; run make refine. [join $misses {; }]"
    }
}

# One of slices contiguous blocks of a list
#
# Grid points are split in blocks, so that a search finds its neighbours in
# the same job and starts near its value.
proc ::prodera::char::Block {entries slice slices} {
    set size [expr {([llength $entries] + $slices - 1) / $slices}]
    return [lrange $entries [expr {$slice * $size}] [expr {($slice + 1) * $size - 1}]]
}

# Every slices-th entry of a list from position slice on
proc ::prodera::char::Share {entries slice slices} {
    set share {}
    for {set position $slice} {$position < [llength $entries]} {incr position $slices} {
        lappend share [lindex $entries $position]
    }
    return $share
}

# Evaluated points and two-probe checks of a pair from its results
#
# Returns {cache checked} as ::prodera::table::plan takes them: a point is
# evaluated when every member of the pair has a value there. Its check
# records, one for each time it was checked, are kept in the same order for
# every member.
proc ::prodera::char::Known {results pair} {
    set names [lmap member [lsearch -all -inline -not -exact $pair {}] {
        string cat c.[::prodera::measure::arc_name [lindex $member 0]].[lindex $member 1]
    }]
    set points [dict create]
    dict for {key value} $results {
        if {[regexp {^(check\.)?(c\.[^@]+)@([^@]+)@([^@]+)$} $key -> check name x y] && $name in $names} {
            dict set points [list [expr {double($x)}] [expr {double($y)}]] 1
        }
    }
    set cache [dict create]
    set checked [dict create]
    foreach point [dict keys $points] {
        lassign $point x y
        set values {}
        set records {}
        foreach name $names {
            set value [at $name $x $y]
            lappend values [expr {[dict exists $results $value] ? [dict get $results $value] : ""}]
            set check [at check.$name $x $y]
            lappend records [expr {[dict exists $results $check] ? [dict get $results $check] : {}}]
        }
        if {"" ni $values} {
            dict set cache $point $values
        }
        set counts [lsort -unique [lmap list $records {llength $list}]]
        if {[llength $counts] != 1} {
            return -code error -errorcode {PRODERA RESULTS} \
                "the members of the pair were not checked equally often at $x, $y"
        }
        for {set position 0} {$position < $counts} {incr position} {
            set estimates {}
            set replies {}
            foreach list $records {
                lassign [lindex $list $position] estimate reply
                lappend estimates $estimate
                lappend replies $reply
            }
            dict lappend checked $point [list $estimates $replies]
        }
    }
    return [list $cache $checked]
}

# Evaluate constraint points of a pair: a reference run and a search for each
#
# Each search starts from the nearest value already found for that table,
# which keeps the bracket short. Its trace is kept, since the Monte Carlo
# draws of the point take their second probe from it.
proc ::prodera::char::ConstraintPoints {session cell context pair load points} {
    variable search
    variable results
    puts "[dict get $cell name]: [llength $points] constraint points"
    set rows {}
    foreach point $points {
        lassign $point data clock
        set reference [PointReference $session $cell $context $pair $load $data $clock]
        set row {}
        foreach member $pair {
            if {$member eq ""} {
                continue
            }
            lassign $member arc arcEdge
            set name c.[::prodera::measure::arc_name $arc].$arcEdge

            # Go on from the probes of a midpoint check that is now a grid point
            set known {}
            lassign [Nearest $results $name $data $clock] guess step
            set check [at check.$name $data $clock]
            if {[dict exists $results $check] && [lindex [dict get $results $check] 1] eq "within"} {
                lassign [dict get $results $check] guess -> known
            }
            set found [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                $data $clock $load $reference $guess $step [dict get $search nominal] $known \
                {*}[NearestShape $results $name $data $clock]]
            Found $name $data $clock $found
            lappend row [dict get $found value]
        }
        lappend rows $row
    }
    return $rows
}

# Reference run of a constraint point, kept in the results
proc ::prodera::char::PointReference {session cell context pair load data clock} {
    variable results
    lassign [lindex $pair 0] setup edge
    if {[dict exists $results [at ref.$edge $data $clock]]} {
        return [dict get $results [at ref.$edge $data $clock]]
    }
    set reference [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load]
    dict set results [at ref.$edge $data $clock] $reference
    return $reference
}

# Keep a nominal search result with its trace
proc ::prodera::char::Found {name data clock found} {
    variable results
    dict set results [at $name $data $clock] [dict get $found value]
    dict set results [at trace.$name $data $clock] [dict get $found trace]
}

# Check constraint midpoints by two probes
#
# Each quantity is probed at its estimate plus the bound, which must pass,
# and minus the bound, which must fail; a failing upper probe needs no lower
# one. A midpoint that does not straddle gets a full search, which goes on
# from the probes already run. Returns within or the found value for each
# quantity (see ::prodera::table::Verify).
proc ::prodera::char::ConstraintChecks {session cell context pair load items} {
    variable search
    variable results
    puts "[dict get $cell name]: [llength $items] constraint midpoints"
    set rows {}
    foreach item $items {
        lassign $item data clock estimates bounds
        set reference [PointReference $session $cell $context $pair $load $data $clock]
        set row {}
        foreach member [lsearch -all -inline -not -exact $pair {}] estimate $estimates bound $bounds {
            lassign $member arc arcEdge
            set name c.[::prodera::measure::arc_name $arc].$arcEdge
            set known {}
            foreach separation [list [expr {$estimate + $bound}] [expr {$estimate - $bound}]] {
                set probe [::prodera::measure::constraint_run $session $cell $context $arc $arcEdge \
                    $data $clock $load $separation $reference]
                lappend known [list $separation [dict get $probe pass] [dict get $probe margin]]
                if {![dict get $probe pass]} {
                    break
                }
            }
            if {[llength $known] == 2 && ![lindex $known end 1]} {
                set reply within
            } else {
                set found [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                    $data $clock $load $reference $estimate $bound [dict get $search nominal] $known \
                    {*}[NearestShape $results $name $data $clock]]
                Found $name $data $clock $found
                set reply [dict get $found value]
            }
            dict lappend results [at check.$name $data $clock] [list $estimate $reply $known]
            lappend row $reply
        }
        lappend rows $row
    }
    return $rows
}

# Margin slope and shape of the nearest point with a search trace
#
# Returns {slope shape}, shape being {trace threshold} as
# ::prodera::search::threshold takes it, or {1.0 {}} where no point has a
# trace. The slope ranges from about 0.12 near a slow-data hold to about 4
# near a slow setup, so a neighbour's slope and shape place the probes far
# better than a fixed slope.
proc ::prodera::char::NearestShape {results name data clock} {
    set pattern "^trace\\.[string map {. \\.} $name]@(\[^@\]+)@(\[^@\]+)\$"
    set best ""
    set distance Inf
    dict for {key trace} $results {
        if {[regexp $pattern $key -> x y]} {
            set gap [expr {hypot(log($x / $data), log($y / $clock))}]
            if {$gap < $distance && [dict exists $results [at $name $x $y]]} {
                set distance $gap
                set best [list $trace [dict get $results [at $name $x $y]]]
            }
        }
    }
    if {$best eq "" || [catch {::prodera::search::slope {*}$best} slope]} {
        return [list 1.0 {}]
    }
    return [list $slope $best]
}

# Start and step of a search from the points already found
#
# A point between two known points on one axis starts from their linear
# interpolation with a short step, as the midpoints of the index refinement
# do. A point beyond two known points on one axis starts from their linear
# extrapolation, with a step of a fifth of the extrapolated change. Any other
# point starts from the nearest known point with the usual step, or from a
# fixed guess when none is known.
proc ::prodera::char::Nearest {results name data clock} {
    variable search
    set known {}
    set pattern "^[string map {. \\.} $name]@(\[^@\]+)@(\[^@\]+)\$"
    dict for {key value} $results {
        if {[regexp $pattern $key -> x y]} {
            lappend known [list $x $y $value]
        }
    }

    # Interpolate between neighbours on either axis
    foreach axis {0 1} other {1 0} here [list $data $clock] fixed [list $clock $data] {
        set below ""
        set above ""
        foreach point $known {
            if {[lindex $point $other] != $fixed} {
                continue
            }
            set at [lindex $point $axis]
            if {$at < $here && ($below eq "" || $at > [lindex $below $axis])} {
                set below $point
            }
            if {$at > $here && ($above eq "" || $at < [lindex $above $axis])} {
                set above $point
            }
        }
        if {$below ne "" && $above ne ""} {
            set low [lindex $below $axis]
            set high [lindex $above $axis]
            set share [expr {($here - $low) / ($high - $low)}]
            set guess [expr {(1 - $share) * [lindex $below 2] + $share * [lindex $above 2]}]
            return [list $guess [expr {[dict get $search step] / 3.0}]]
        }
    }

    # Extrapolate from the two nearest known points on either axis
    foreach axis {0 1} other {1 0} here [list $data $clock] fixed [list $clock $data] {
        set line {}
        foreach point $known {
            if {[lindex $point $other] == $fixed} {
                lappend line [list [expr {abs(log([lindex $point $axis] / $here))}] $point]
            }
        }
        if {[llength $line] >= 2} {
            lassign [lsort -real -index 0 $line] first second
            set near [lindex $first 1]
            set far [lindex $second 1]
            set slope [expr {([lindex $near 2] - [lindex $far 2]) / ([lindex $near $axis] - [lindex $far $axis])}]
            set guess [expr {[lindex $near 2] + $slope * ($here - [lindex $near $axis])}]
            set step [expr {max([dict get $search step] / 3.0, 0.2 * abs($guess - [lindex $near 2]))}]
            return [list $guess $step]
        }
    }

    # Start from the nearest point
    set best ""
    set distance Inf
    foreach point $known {
        lassign $point x y value
        set gap [expr {hypot(log($x / $data), log($y / $clock))}]
        if {$gap < $distance} {
            set distance $gap
            set best $value
        }
    }
    if {$best eq ""} {
        set guess [expr {[string match setup* [lindex [split $name .] end-1]] ? 0.1 : 0.0}]
        return [list $guess [expr {4 * [dict get $search step]}]]
    }
    return [list $best [dict get $search step]]
}

# Points of one Monte Carlo sample, in seed order
#
# constraint is a dict of the nominal results of each constraint pair.
proc ::prodera::char::sample_points {cell delay constraint} {
    variable grids
    set points {}
    if {[dict size $delay]} {
        set transitions [::prodera::table::subset [index $delay delay 1] [dict get $grids delay]]
        set loads [::prodera::table::subset [index $delay delay 2] [dict get $grids delay]]
        foreach case [dict keys [dict get $cell cases]] {
            foreach transition $transitions {
                foreach load $loads {
                    lappend points [list delay $case $transition $load]
                }
            }
        }
    }
    set count 0
    foreach pair [pairs $cell] {
        set results [dict get $constraint $count]
        set data [::prodera::table::subset [index $results constraint 1] [dict get $grids constraint]]
        set clock [::prodera::table::subset [index $results constraint 2] [dict get $grids constraint]]
        foreach x $data {
            foreach y $clock {
                lappend points [list constraint $count $x $y]
            }
        }
        incr count
    }
    return $points
}

# Monte Carlo job: samples first to first+count-1 of a seed set
#
# kinds all measures every point of a sample; kinds delay only its delay
# points, each with the seed that it has among all points.
proc ::prodera::char::sample {name corner set first count {kinds all}} {
    variable seeds
    variable search
    variable grids
    set cell [conditioned [::prodera::measure::cell $name] $corner]
    if {![dict exists $seeds $set]} {
        return -code error -errorcode {PRODERA INPUT} "no seed set $set; the sets are [dict keys $seeds]"
    }
    if {$kinds ni {all delay}} {
        return -code error -errorcode {PRODERA INPUT} "sample kinds are all or delay, not \"$kinds\""
    }
    ::prodera::kit::mismatch

    # Read the nominal results that place the grid, windows and searches
    set delay [read_results [file join [folder $corner $name nominal-delay] results.txt]]
    set constraint [nominal_pairs $cell $corner]
    set points [sample_points $cell $delay $constraint]
    set models [expr {$kinds eq "all" && [predicts $set $first $count] ? [predictors $cell $corner $constraint] : {}}]
    set starts {}
    foreach point $points {
        lappend starts [PointPlan $cell $point $delay $constraint $models]
    }
    set plan [list sample $name $corner set $set base [dict get $seeds $set] first $first count $count \
        kinds $kinds search $search grids $grids mismatch [::prodera::kit::mismatch] points $starts]
    set section [dict get [::prodera::kit::corner $corner] mismatch_section]
    set tag sample-$set-[expr {$kinds eq "all" ? "" : "$kinds-"}]$first
    return [job [folder $corner $name $tag] $cell $corner $section $plan \
        [list ::prodera::char::Samples $cell $corner [dict get $seeds $set] $first $count $starts $kinds]]
}

# Whether the draws of samples first to first+count-1 start at predicted thresholds
#
# A job of seed set A lies wholly inside or wholly outside the calibration
# samples, which are searched from the nominal threshold.
proc ::prodera::char::predicts {set first count} {
    variable calibration
    set low [dict get $calibration first]
    set high [expr {$low + [dict get $calibration count] - 1}]
    set last [expr {$first + $count - 1}]
    if {$set ne "A" || $last < $low || $first > $high} {
        return 1
    }
    if {$first >= $low && $last <= $high} {
        return 0
    }
    return -code error -errorcode {PRODERA INPUT} \
        "samples $first to $last of seed set A straddle the calibration samples $low to $high"
}

# Results of the calibration samples of a cell
#
# Read from every job of seed set A whose samples lie within the calibration
# samples; each calibration sample must be there.
proc ::prodera::char::calibration_results {cell corner} {
    variable calibration
    set name [dict get $cell name]
    set low [dict get $calibration first]
    set high [expr {$low + [dict get $calibration count] - 1}]
    set results [dict create]
    foreach path [lsort [glob -nocomplain -type d [file join [file dirname [folder $corner $name x]] $corner-$name-sample-A-*]]] {
        set first [lindex [split [file tail $path] -] end]
        if {[string is digit -strict $first] && $first >= $low && $first <= $high} {
            set results [dict merge $results [read_results [file join $path results.txt]]]
        }
    }
    for {set sample $low} {$sample <= $high} {incr sample} {
        if {![llength [dict keys $results k$sample.*]]} {
            return -code error -errorcode {PRODERA RESULTS} \
                "no results of calibration sample $sample of $name at $corner (jobs sample-A-N, N from $low to $high)"
        }
    }
    return $results
}

# Predictors of the constraint draws: {number data clock name} -> model
#
# Each point and member gets the fit of ::prodera::predict::fit over the
# calibration samples. A draw of a calibration sample that failed leaves the
# point without a model.
proc ::prodera::char::predictors {cell corner constraint} {
    variable calibration
    if {![llength [dict get $cell storage]]} {
        return {}
    }
    set results [calibration_results $cell $corner]
    set nodes [lmap entry [::prodera::deck::held $cell] {lindex $entry 1}]
    set low [dict get $calibration first]
    set high [expr {$low + [dict get $calibration count] - 1}]
    set models [dict create]
    foreach point [sample_points $cell {} $constraint] {
        lassign $point -> number data clock
        set pair [lindex [pairs $cell] $number]
        if {[::prodera::measure::criterion [lindex $pair 0 0]] ne "flop"} {
            continue
        }
        foreach member [lsearch -all -inline -not -exact $pair {}] {
            lassign $member arc arcEdge
            set name c.[::prodera::measure::arc_name $arc].$arcEdge
            set nominal [dict get $constraint $number [at $name $data $clock]]
            set draws {}
            for {set sample $low} {$sample <= $high} {incr sample} {
                set key [at k$sample.$name $data $clock]
                if {![dict exists $results $key] || ![string is double -strict [dict get $results $key]]} {
                    set draws {}
                    break
                }
                set crossings [dict create]
                foreach node $nodes {
                    foreach side {d c} {
                        set crossing [at k$sample.x.$number.$side.$node $data $clock]
                        if {[dict exists $results $crossing]} {
                            dict set crossings $side.$node [dict get $results $crossing]
                        }
                    }
                }
                lappend draws [list [expr {[dict get $results $key] - $nominal}] $crossings]
            }
            if {![llength $draws]} {
                continue
            }
            dict set models [list $number $data $clock $name] [::prodera::predict::fit $draws]
        }
    }
    return $models
}

# Nominal results of every constraint pair of a cell, by pair number
proc ::prodera::char::nominal_pairs {cell corner} {
    set found [dict create]
    set count 0
    foreach pair [pairs $cell] {
        dict set found $count [read_results [file join [folder $corner [dict get $cell name] nominal-constraint-$count] results.txt]]
        incr count
    }
    return $found
}

# What a sample point needs from the nominal run: its window or its starts
#
# models, where given, are the predictors of ::prodera::char::predictors; a
# point's own go into its plan under predict.
proc ::prodera::char::PointPlan {cell point delay constraint {models {}}} {
    set plan [dict create point $point]
    if {[lindex $point 0] eq "delay"} {
        lassign $point -> case transition load
        set finish 0.0
        foreach {pin direction} [dict get $cell cases $case outputs] {
            set finish [expr {max($finish, [dict get $delay [at d.$case.$pin.finish $transition $load]])}]
        }
        dict set plan window [expr {1.25 * $finish + 0.05}]
    } else {
        lassign $point -> number data clock
        set pair [lindex [pairs $cell] $number]
        set nominal [dict get $constraint $number]
        lassign [lindex $pair 0] setup edge
        dict set plan reference [dict get $nominal [at ref.$edge $data $clock]]
        foreach member $pair {
            if {$member ne ""} {
                lassign $member arc arcEdge
                set name c.[::prodera::measure::arc_name $arc].$arcEdge
                foreach {part key} [list start $name trace trace.$name] {
                    if {![dict exists $nominal [at $key $data $clock]]} {
                        return -code error -errorcode {PRODERA RESULTS} \
                            "the nominal constraint run of [dict get $cell name] has no [at $key $data $clock]"
                    }
                    dict set plan $part $name [dict get $nominal [at $key $data $clock]]
                }
                if {[dict exists $models [list $number $data $clock $name]]} {
                    dict set plan predict $name [dict get $models [list $number $data $clock $name]]
                }
            }
        }
    }
    return $plan
}

# Run the samples of a job
#
# Every point of every sample is a fresh mismatch draw: setseed, then
# mc_source, which parses the deck again and draws every agauss anew. Sources
# and loads are then set by alter, which keeps the draw.
proc ::prodera::char::Samples {cell corner base first count plans kinds session} {
    variable failures
    set context [::prodera::measure::context $corner]
    set load [lindex [index [read_results [file join [folder $corner [dict get $cell name] nominal-delay] results.txt]] delay 2] 0]
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        set position 0
        foreach plan $plans {
            set seed [expr {$base + 1000 * $sample + $position}]
            incr position
            if {$kinds eq "delay" && [lindex [dict get $plan point] 0] ne "delay"} {
                continue
            }
            ::prodera::ngspice::run $session [list "setseed $seed" mc_source [::prodera::measure::saved $cell 1]]
            set point [dict get $plan point]
            try {
                SamplePoint $session $cell $context $load $sample $plan
            } trap {PRODERA} {message} {
                lappend failures "sample $sample seed $seed $point: $message"
            }
        }
        puts "sample $sample done"
    }
}

# First stride of a sample search where a probe has no margin
#
# It grows with the ramps, since a threshold shift moves the crossing of a
# slow edge further.
proc ::prodera::char::sample_step {data clock} {
    variable search
    set ramps [expr {[::prodera::deck::ramp_length $data] + [::prodera::deck::ramp_length $clock]}]
    return [expr {max([dict get $search sample_step], [dict get $search ramp_share] * $ramps)}]
}

# Share of the sample tolerance by which a draw's passing probe is aimed
# past the estimated zero
#
# It grows with the first stride, which grows with the ramps as the spread
# of the draws does, from a tenth of the tolerance where the spread is a few
# ps to 0.4 of it where the spread is some 50 ps; with the failing probe
# aimed half a tolerance below, the pair then closes the bracket. An offset that the spread
# dwarfs costs the sigma nothing and saves the probes that a tighter aim
# spends on estimates that fall just short.
proc ::prodera::char::sample_share {data clock} {
    variable search
    set share [expr {0.01 * [sample_step $data $clock] / [dict get $search sample]}]
    return [expr {min(0.4, max(0.1, $share))}]
}

# Reference run of a constraint draw: {delay crossings}
#
# A flip-flop's run also gives the crossings of every held node, from which
# its draws' thresholds are predicted; the run ends by the nominal reference
# delay of the point's plan.
proc ::prodera::char::draw_reference {session cell context plan load} {
    lassign [dict get $plan point] -> number data clock
    lassign [lindex [pairs $cell] $number 0] setup edge
    if {![llength [dict get $cell storage]] || [::prodera::measure::criterion $setup] ne "flop"} {
        return [list [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load \
            "" [dict get $plan reference]] {}]
    }
    set nodes [lmap entry [::prodera::deck::held $cell] {lindex $entry 1}]
    set run [::prodera::measure::reference_run $session $cell $context $setup $edge $data $clock $load \
        "" [dict get $plan reference] $nodes]
    return [list [dict get $run delay] [dict get $run crossings]]
}

# Separation of a draw's first probe: its predicted threshold, or the nominal one
#
# Aiming it one residual above the prediction, so that it passes in most
# draws, cost more runs than it saved (a trial on samples 20 to 29 of seed
# set A: 9.58 against 9.06 runs a draw), so the probe goes to the prediction.
proc ::prodera::char::first_probe {plan name crossings} {
    set start [dict get $plan start $name]
    if {![dict exists $plan predict $name]} {
        return $start
    }
    return [expr {$start + [::prodera::predict::shift [dict get $plan predict $name] $crossings]}]
}

# First stride of a draw's search where a probe has no margin
#
# A predicted draw strides by twice the residual of its prediction, at
# least the sample tolerance, instead of the stride that the spread of the
# draws at the point asks for.
proc ::prodera::char::draw_step {plan name data clock} {
    variable search
    set step [sample_step $data $clock]
    if {![dict exists $plan predict $name]} {
        return $step
    }
    set residual [dict get $plan predict $name residual]
    return [expr {min($step, max([dict get $search sample], 2.0 * $residual))}]
}

# Measure one point of one sample
proc ::prodera::char::SamplePoint {session cell context load sample plan} {
    variable search
    variable results
    set point [dict get $plan point]
    if {[lindex $point 0] eq "delay"} {
        lassign $point -> case transition load
        set values [::prodera::measure::delay_point $session $cell $context $case $transition $load \
            [dict get $plan window]]
        dict for {key value} $values {
            dict set results [at k$sample.d.$case.$key $transition $load] $value
        }
        return
    }
    lassign $point -> number data clock
    set pair [lindex [pairs $cell] $number]
    lassign [lindex $pair 0] setup edge
    lassign [draw_reference $session $cell $context $plan $load] reference crossings
    dict for {key time} $crossings {
        dict set results [at k$sample.x.$number.$key $data $clock] $time
    }
    dict set results [at k$sample.ref.$edge $data $clock] $reference
    set runs [expr {$reference eq "none" ? 0 : 1}]

    foreach member $pair {
        if {$member eq ""} {
            continue
        }
        lassign $member arc arcEdge
        set name c.[::prodera::measure::arc_name $arc].$arcEdge
        set found [::prodera::measure::constraint_draw $session $cell $context $arc $arcEdge \
            $data $clock $load $reference [dict get $plan start $name] [dict get $plan trace $name] \
            [draw_step $plan $name $data $clock] [dict get $search sample] [sample_share $data $clock] \
            [first_probe $plan $name $crossings]]
        dict set results [at k$sample.$name $data $clock] [dict get $found value]
        incr runs [dict get $found steps]
    }
    dict set results [at k$sample.runs.$number $data $clock] $runs
}

package provide prodera::char 0.1

# Time-step convergence study of the run kinds
#
# Runs each kind at the corners and centre of its index with the maximum step
# in use and with half of it, and returns one row a measured figure:
# {kind point figure value half change}, times in ns.
proc ::prodera::char::study {name corner} {
    set cell [conditioned [::prodera::measure::cell $name] $corner]
    set context [::prodera::measure::context $corner]
    set delays [::prodera::kit::template $corner TIMING_DELAY_7x7ds1]
    set index1 [dict get $delays index_1]
    set index2 [dict get $delays index_2]
    set points [list \
        [list [lindex $index1 0] [lindex $index2 0]] [list [lindex $index1 0] [lindex $index2 end]] \
        [list [lindex $index1 end] [lindex $index2 0]] [list [lindex $index1 end] [lindex $index2 end]] \
        [list [lindex $index1 3] [lindex $index2 3]]]
    set constraint [dict get [::prodera::kit::template $corner CONSTRAINT_4x4] index_1]
    set corners [list \
        [list [lindex $constraint 0] [lindex $constraint 0]] [list [lindex $constraint 0] [lindex $constraint end]] \
        [list [lindex $constraint end] [lindex $constraint 0]] [list [lindex $constraint end] [lindex $constraint end]] \
        [list 0.3294 0.3294]]
    set folder [folder $corner $name study]
    prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] section] "$name step study" study
    set session [::prodera::ngspice::start $folder deck.sp]
    set saved $::prodera::measure::steps
    set rows {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]

        # Compare delay runs at both steps
        foreach point $points {
            lassign $point transition load
            foreach case [dict keys [dict get $cell cases]] {
                set both {}
                foreach scale {1.0 0.5} {
                    set ::prodera::measure::steps [dict map {kind step} $saved {expr {$step * $scale}}]
                    lappend both [::prodera::measure::delay_point $session $cell $context $case $transition $load]
                }
                lassign $both full half
                foreach key [dict keys $full] {
                    if {[string match *.delay $key] || [string match *.transition $key]} {
                        lappend rows [list delay "$case $transition $load" $key \
                            [dict get $full $key] [dict get $half $key] \
                            [expr {abs([dict get $full $key] - [dict get $half $key])}]]
                    }
                }
            }
        }

        # Compare pin capacitance runs
        set count 0
        foreach case [dict get $cell capacitance] {
            set both {}
            foreach scale {1.0 0.5} {
                set ::prodera::measure::steps [dict map {kind step} $saved {expr {$step * $scale}}]
                lappend both [::prodera::measure::capacitance_point $session $cell $context $count \
                    [lindex $index1 0] [lindex $index2 0]]
            }
            lassign $both full half
            lappend rows [list capacitance "[dict get $case pin] [dict get $case edge]" capacitance \
                $full $half [expr {abs($full - $half)}]]
            incr count
        }

        # Compare the reference runs of the constraint kind
        foreach pair [pairs $cell] {
            lassign [lindex $pair 0] setup edge
            foreach point $corners {
                lassign $point data clock
                set both {}
                foreach scale {1.0 0.5} {
                    set ::prodera::measure::steps [dict map {kind step} $saved {expr {$step * $scale}}]
                    lappend both [::prodera::measure::reference $session $cell $context $setup $edge $data $clock [lindex $index2 0]]
                }
                lassign $both full half
                lappend rows [list constraint "[dict get $setup type] $edge $data $clock" reference \
                    $full $half [expr {abs($full - $half)}]]
            }
        }
    } finally {
        set ::prodera::measure::steps $saved
        ::prodera::ngspice::stop $session
    }
    return $rows
}

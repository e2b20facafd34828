# Studies and checks of the start state and the output loads

package require prodera::char
package require prodera::stats
package require prodera::lookup
package require prodera::draws
package require prodera::model

namespace eval ::prodera::proof {
    # Gaps of the start study (ns)
    variable gaps {1.0 3.0 10.0}

    # Points of the off-grid constraint gate: {data clock} in ns, in the first
    # interval, inside and in the last interval of both axes
    variable gate_points {{0.03 0.04} {0.8 0.25} {2.2 2.3}}

    # Bound of the gate: 5 % of the direct value or 2 ps, whichever is larger
    variable gate_bound {pct 5.0 abs 0.002}
}

# Start voltages of every case after conditioning runs with one gap
proc ::prodera::proof::Starts {session cell context gap} {
    set starts [dict create]
    foreach entry [::prodera::char::cases $cell] {
        lassign $entry key case levels
        dict set starts $key [::prodera::measure::condition $session $cell $context $case $levels \
            [dict get $context first_transition] [dict get $::prodera::char::conditioning pulse] $gap]
    }
    return $starts
}

# Points of the start study: the corners and the centre of the constraint start index
proc ::prodera::proof::StudyPoints {corner} {
    set index [::prodera::char::constraint_start $corner]
    set first [lindex $index 0]
    set last [lindex $index end]
    set centre [lindex $index [expr {[llength $index] / 2}]]
    return [list [list $first $first] [list $first $last] [list $last $first] [list $last $last] [list $centre $centre]]
}

# Setup and hold of every pair at the study points, from one start
#
# Returns a dict {quantity data clock} -> value (ns).
proc ::prodera::proof::Thresholds {session cell context load points} {
    set found [dict create]
    foreach pair [::prodera::char::pairs $cell] {
        lassign [lindex $pair 0] setup edge
        foreach point $points {
            lassign $point data clock
            set reference [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load]
            foreach member [lsearch -all -inline -not -exact $pair {}] {
                lassign $member arc arcEdge
                set guess [expr {[string match setup* [dict get $arc type]] ? 0.1 : 0.0}]
                set result [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                    $data $clock $load $reference $guess 0.02 [dict get $::prodera::char::search nominal]]
                dict set found [list c.[::prodera::measure::arc_name $arc].$arcEdge $data $clock] [dict get $result value]
            }
        }
    }
    return $found
}

# Study of the start state: the DC start against conditioning gaps
#
# Returns a dict: starts (their names in order), values ({quantity data
# clock} -> {start -> value}) and choice (the start to characterise from, or
# a list of two starts whose later value is written).
proc ::prodera::proof::start_study {name corner} {
    variable gaps

    # Give every held node its own gate, since the DC start holds only the
    # storage nodes while the conditioned starts hold them all
    set cell [dict replace [::prodera::measure::cell $name] gates separate]
    set context [::prodera::measure::context $corner]
    set load [dict get $context first_load]
    set points [StudyPoints $corner]
    set folder [::prodera::char::folder $corner $name start-study]
    ::prodera::char::prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] section] \
        "$name start study" start-study
    set session [::prodera::ngspice::start $folder deck.sp]
    set values [dict create]
    set names {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell 1]]
        set variants [list dc [dict replace $cell start dc]]
        foreach gap $gaps {
            lappend variants "$gap ns" [dict replace $cell starts [Starts $session $cell $context $gap]]
        }
        foreach {label variant} $variants {
            lappend names $label
            puts "start study: $label"
            dict for {key value} [Thresholds $session $variant $context $load $points] {
                dict set values $key $label $value
            }
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    return [dict create starts $names values $values \
        choice [latest $values $names [dict get $::prodera::char::search nominal]]]
}

# Start that is latest at every point, or the two to run together
#
# A start is latest at a point when no other start's value there exceeds its
# own by more than the tolerance. The first start, in the given order, that
# is latest everywhere is chosen; where none is, the two starts that are
# latest at the most points are returned.
proc ::prodera::proof::latest {values starts tolerance} {
    if {![dict size $values]} {
        return -code error -errorcode {PRODERA STUDY} "the start study has no values"
    }
    set counts [dict create]
    foreach start $starts {
        dict set counts $start 0
    }
    dict for {key row} $values {
        foreach start $starts {
            if {![dict exists $row $start] || ![::prodera::stats::finite [dict get $row $start]]} {
                return -code error -errorcode {PRODERA STUDY} "the start study has no value of $key from $start"
            }
        }
        set top [tcl::mathfunc::max {*}[dict values $row]]
        foreach start $starts {
            if {$top - [dict get $row $start] <= $tolerance} {
                dict incr counts $start
            }
        }
    }
    foreach start $starts {
        if {[dict get $counts $start] == [dict size $values]} {
            return [list $start]
        }
    }
    set ranked [lsort -stride 2 -index 1 -integer -decreasing $counts]
    return [list [lindex $ranked 0] [lindex $ranked 2]]
}

# Direct nominal searches of setup and hold at the gate points
#
# Each run holds the preceding clock cycle itself: it starts with only the
# storage nodes held, pulses the clock as a conditioning run does, and waits
# the characterisation's gap before the measured edges. Returns one dict a
# value: quantity, data, clock and direct (empty, with error, where the search
# failed).
proc ::prodera::proof::gate_direct {name corner library} {
    variable gate_points
    set cell [::prodera::measure::cell $name]
    set context [::prodera::measure::context $corner]
    set load [dict get $context first_load]
    set conditioning $::prodera::char::conditioning
    set cases [dict create]
    foreach entry [::prodera::char::cases $cell] {
        dict set cases [lindex $entry 0] [lrange $entry 1 2]
    }
    set folder [::prodera::char::folder $corner $name gate]
    ::prodera::char::prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] section] \
        "$name off-grid constraint gate" gate
    set session [::prodera::ngspice::start $folder deck.sp]
    set records {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]
        foreach pair [::prodera::char::pairs $cell] {
            set members [lsearch -all -inline -not -exact $pair {}]
            foreach point $gate_points {
                lassign $point data clock
                set cycles [dict create]
                foreach member $members {
                    lassign $member arc edge
                    lassign [dict get $cases constraint.[::prodera::measure::arc_name $arc].$edge] case levels
                    dict set cycles $member [::prodera::measure::history $cell $context $case $levels \
                        [dict get $context first_transition] [dict get $conditioning pulse] [dict get $conditioning gap]]
                }
                lassign [lindex $members 0] setup setupEdge
                set reference [::prodera::measure::reference $session $cell $context $setup $setupEdge \
                    $data $clock $load [dict get $cycles [lindex $members 0]]]
                foreach member $members {
                    lassign $member arc edge
                    set quantity c.[::prodera::measure::arc_name $arc].$edge
                    set record [dict create quantity $quantity data $data clock $clock direct "" error ""]
                    try {
                        set guess [Lookup $library $cell $arc $edge $data $clock]
                        set found [::prodera::measure::constraint_point $session $cell $context $arc $edge \
                            $data $clock $load $reference $guess 0.002 [dict get $::prodera::char::search nominal] \
                            {} 1.0 {} [dict get $cycles $member]]
                        dict set record direct [dict get $found value]
                    } trap {PRODERA} {message} {
                        dict set record error $message
                    }
                    puts [format "gate: %s at %s, %s: direct %s" $quantity $data $clock [dict get $record direct]]
                    lappend records $record
                }
            }
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    return $records
}

# Interpolated Liberty value of a constraint arc at a point
proc ::prodera::proof::Lookup {library cell arc edge data clock} {
    lassign [::prodera::lookup::table $library [dict get $cell name] [dict get $arc pin] [dict get $arc related] \
        [dict get $arc type] ${edge}_constraint] index1 index2 values
    return [::prodera::table::interpolate $index1 $index2 $values $data $clock]
}

# Hold each direct value to the interpolated Liberty value
#
# expected is a list of {quantity data clock}; liberty maps each such key to
# the interpolated value. Returns a dict: failed (a count) and lines, one a
# value, each starting with pass or FAIL.
proc ::prodera::proof::gate_judge {records expected liberty} {
    variable gate_bound
    set lines {}
    set failed 0
    foreach key $expected {
        lassign $key quantity data clock
        set label "$quantity at $data, $clock ns"
        set record ""
        foreach candidate $records {
            if {[dict get $candidate quantity] eq $quantity && [dict get $candidate data] == $data
                && [dict get $candidate clock] == $clock} {
                set record $candidate
            }
        }
        if {$record eq "" || ![::prodera::stats::finite [dict get $record direct]]} {
            set reason [expr {$record eq "" ? "no direct search" : "no direct value ([dict get $record error])"}]
            lappend lines "FAIL $label: $reason"
            incr failed
            continue
        }
        if {![dict exists $liberty $key] || ![::prodera::stats::finite [dict get $liberty $key]]} {
            lappend lines "FAIL $label: no Liberty value"
            incr failed
            continue
        }
        set direct [dict get $record direct]
        set value [dict get $liberty $key]
        set allowed [expr {max([dict get $gate_bound pct] / 100.0 * abs($direct), [dict get $gate_bound abs])}]
        set error [expr {$value - $direct}]
        set verdict [expr {abs($error) <= $allowed ? "pass" : "FAIL"}]
        if {$verdict eq "FAIL"} {
            incr failed
        }
        lappend lines [format "%s %s: Liberty %.2f ps, direct %.2f ps, error %+.2f ps, allowed %.2f ps" \
            $verdict $label [expr {1000 * $value}] [expr {1000 * $direct}] [expr {1000 * $error}] [expr {1000 * $allowed}]]
    }
    return [dict create failed $failed lines $lines]
}

# Run the off-grid constraint gate of a cell against a Liberty file
proc ::prodera::proof::gate {name corner path} {
    set library [::prodera::lookup::read $path]
    set cell [::prodera::measure::cell $name]

    # Refuse a gate point that lies on an index
    set expected {}
    set liberty [dict create]
    foreach entry [gate_keys $cell] {
        lassign $entry key arc edge
        lassign $key -> data clock
        lassign [::prodera::lookup::table $library $name [dict get $arc pin] [dict get $arc related] \
            [dict get $arc type] ${edge}_constraint] index1 index2
        if {$data in $index1 || $clock in $index2} {
            return -code error -errorcode {PRODERA GATE} "gate point $data, $clock lies on the index of [lindex $key 0]"
        }
        lappend expected $key
        dict set liberty $key [Lookup $library $cell $arc $edge $data $clock]
    }
    return [gate_judge [gate_direct $name $corner $library] $expected $liberty]
}

# Records that the gate of a cell expects: {{quantity data clock} arc edge}
proc ::prodera::proof::gate_keys {cell} {
    variable gate_points
    set found {}
    foreach pair [::prodera::char::pairs $cell] {
        foreach member [lsearch -all -inline -not -exact $pair {}] {
            lassign $member arc edge
            foreach point $gate_points {
                lassign $point data clock
                lappend found [list [list c.[::prodera::measure::arc_name $arc].$edge $data $clock] $arc $edge]
            }
        }
    }
    return $found
}

# Sigma of each output with the others loaded alike and at the first load
#
# At two points of the delay sigma grid (the first and the last transition,
# both at the last load), every draw of samples is measured three ways with
# the same mismatch: all outputs at the point's load, as the Monte Carlo jobs
# run, and each output alone at that load with the others at the first load,
# as the tables are made. Returns one dict a point, case and output: the
# sample sigma and mean of both ways (ns), and the nominal delay both ways.
proc ::prodera::proof::loads {name corner samples} {
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]
    set context [::prodera::measure::context $corner]
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set grid [dict get $::prodera::char::grids delay]
    set transitions [::prodera::table::subset [::prodera::char::index $delay delay 1] $grid]
    set load [lindex [::prodera::table::subset [::prodera::char::index $delay delay 2] $grid] end]
    set points [list [list [lindex $transitions 0] $load] [list [lindex $transitions end] $load]]
    set base [dict get $::prodera::char::seeds A]

    set folder [::prodera::char::folder $corner $name loads]
    set found {}
    foreach section [list [dict get [::prodera::kit::corner $corner] section] [dict get [::prodera::kit::corner $corner] mismatch_section]] {
        ::prodera::char::prepare $folder $cell $corner $section "$name output loads ($section)" loads
        set session [::prodera::ngspice::start $folder deck.sp]
        try {
            ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]
            set draws [expr {[string match *mismatch $section] ? $samples : {nominal}}]
            foreach point $points {
                lassign $point transition pointLoad
                dict for {case entry} [dict get $cell cases] {
                    set outputs [dict keys [dict get $entry outputs]]
                    set position [lsearch -exact [::prodera::char::sample_points $cell $delay [::prodera::char::nominal_pairs $cell $corner]] \
                        [list delay $case $transition $pointLoad]]
                    foreach draw $draws {
                        if {$draw ne "nominal"} {
                            ::prodera::ngspice::run $session [list "setseed [expr {$base + 1000 * $draw + $position}]" \
                                mc_source [::prodera::measure::saved $cell]]
                        }
                        set shared [::prodera::measure::delay_point $session $cell $context $case $transition $pointLoad]
                        foreach pin $outputs {
                            set alone [::prodera::measure::delay_point $session $cell $context $case $transition $pointLoad "" $pin]
                            dict lappend values [list $transition $pointLoad $case $pin $draw] \
                                [dict get $shared $pin.delay] [dict get $alone $pin.delay]
                        }
                    }
                }
            }
        } finally {
            ::prodera::ngspice::stop $session
        }
    }

    # Reduce the draws of each point, case and output
    foreach point $points {
        lassign $point transition pointLoad
        dict for {case entry} [dict get $cell cases] {
            foreach {pin direction} [dict get $entry outputs] {
                set shared {}
                set alone {}
                foreach draw $samples {
                    lassign [dict get $values [list $transition $pointLoad $case $pin $draw]] one two
                    lappend shared $one
                    lappend alone $two
                }
                lassign [dict get $values [list $transition $pointLoad $case $pin nominal]] nominalShared nominalAlone
                lappend found [dict create transition $transition load $pointLoad case $case pin $pin direction $direction \
                    shared [::prodera::stats::sigma $shared] alone [::prodera::stats::sigma $alone] \
                    shared_mean [::prodera::stats::mean $shared] alone_mean [::prodera::stats::mean $alone] \
                    nominal_shared $nominalShared nominal_alone $nominalAlone]
            }
        }
    }
    return $found
}

# Thresholds of Monte Carlo draws from nominal and from their own conditioning
#
# At each point, every draw of samples (seed set A, the pair's position in a
# sample) is searched twice at the full search's tolerance: from the start
# voltages of the nominal conditioning run, as characterisation does, and
# from those of a conditioning run with the draw's own mismatch. Returns one
# dict a draw and quantity: quantity, data, clock, sample, nominal and own.
proc ::prodera::proof::draw_starts {name corner points samples} {
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]

    # Give every held node its own gate, since a draw's own conditioning run holds the storage nodes alone
    dict set cell gates separate
    set context [::prodera::measure::context $corner]
    set load [dict get $context first_load]
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set constraint [::prodera::char::nominal_pairs $cell $corner]
    set sampled [::prodera::char::sample_points $cell $delay $constraint]
    set base [dict get $::prodera::char::seeds A]
    set conditioning $::prodera::char::conditioning
    set cases [dict create]
    foreach entry [::prodera::char::cases $cell] {
        dict set cases [lindex $entry 0] [lrange $entry 1 2]
    }
    set folder [::prodera::char::folder $corner $name draw-starts]
    ::prodera::char::prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] mismatch_section] \
        "$name draws from their own conditioning" draw-starts
    set session [::prodera::ngspice::start $folder deck.sp]
    set records {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell 1]]
        set number 0
        foreach pair [::prodera::char::pairs $cell] {
            set members [lsearch -all -inline -not -exact $pair {}]
            lassign [lindex $members 0] setup setupEdge
            foreach point $points {
                lassign $point data clock
                set position [lsearch -exact $sampled [list constraint $number $data $clock]]
                if {$position < 0} {
                    return -code error -errorcode {PRODERA PROOF} "$data, $clock is no constraint point of a sample"
                }
                set plan [::prodera::char::PointPlan $cell [list constraint $number $data $clock] $delay $constraint]
                foreach sample $samples {
                    set seed [expr {$base + 1000 * $sample + $position}]
                    ::prodera::ngspice::run $session [list "setseed $seed" mc_source [::prodera::measure::saved $cell 1]]

                    # Condition every case of the pair again with this draw
                    set own $cell
                    foreach member $members {
                        lassign $member arc edge
                        set key constraint.[::prodera::measure::arc_name $arc].$edge
                        lassign [dict get $cases $key] case levels
                        dict set own starts $key [::prodera::measure::condition $session $cell $context $case $levels \
                            [dict get $context first_transition] [dict get $conditioning pulse] [dict get $conditioning gap]]
                    }
                    set found [dict create]
                    foreach {label variant} [list nominal $cell own $own] {
                        set reference [::prodera::measure::reference $session $variant $context $setup $setupEdge $data $clock $load]
                        foreach member $members {
                            lassign $member arc edge
                            set quantity c.[::prodera::measure::arc_name $arc].$edge
                            set result [::prodera::measure::constraint_point $session $variant $context $arc $edge \
                                $data $clock $load $reference [dict get $plan start $quantity] \
                                [::prodera::char::sample_step $data $clock] $::prodera::draws::fine {} \
                                [::prodera::search::slope [dict get $plan trace $quantity] [dict get $plan start $quantity]] \
                                [list [dict get $plan trace $quantity] [dict get $plan start $quantity]]]
                            dict set found $quantity $label [dict get $result value]
                        }
                    }
                    dict for {quantity both} $found {
                        lappend records [dict create quantity $quantity data $data clock $clock sample $sample seed $seed \
                            nominal [dict get $both nominal] own [dict get $both own]]
                        puts [format "draw start: %s at %s, %s sample %d: nominal %.4f ps, own %.4f ps" $quantity $data $clock $sample \
                            [expr {1000 * [dict get $both nominal]}] [expr {1000 * [dict get $both own]}]]
                    }
                }
            }
            incr number
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    return $records
}

# Sample sigma of one point from the raw results lines, by awk
#
# Reads every line "kN.QUANTITY@X@Y = VALUE" of the given results files and
# returns {count sigma}, sigma with n-1 in the denominator, from a two-pass
# calculation that shares no code with prodera's statistics.
proc ::prodera::proof::raw_sigma {files quantity x y} {
    if {![llength $files]} {
        return -code error -errorcode {PRODERA HAND} "no results files to read"
    }
    set pattern "^k\[0-9\]+\\.[string map {. \\.} [::prodera::char::at $quantity $x $y]]\$"
    set program {
        $1 ~ pattern && $2 == "=" { values[n++] = $3 }
        END {
            if (n < 2) { print n, "none"; exit }
            for (i = 0; i < n; i++) total += values[i]
            mean = total / n
            for (i = 0; i < n; i++) squares += (values[i] - mean) ^ 2
            printf "%d %.12g\n", n, sqrt(squares / (n - 1))
        }
    }
    set program [string map [list pattern "/$pattern/"] $program]
    set reply [exec awk $program {*}$files]
    lassign $reply count sigma
    if {$sigma eq "none"} {
        return -code error -errorcode {PRODERA HAND} "the results hold $count values of [::prodera::char::at $quantity $x $y]"
    }
    return [list $count $sigma]
}

# Mean shift of one point from the raw results lines, by awk
#
# The mean of every line "kN.QUANTITY@X@Y = VALUE" of the sample files less
# the nominal value of the nominal file, taken from the line of the shared
# loading (s.*) where the nominal run has one. Returns {count shift}.
proc ::prodera::proof::raw_shift {files nominal quantity x y} {
    if {![llength $files]} {
        return -code error -errorcode {PRODERA HAND} "no results files to read"
    }
    set point [string map {. \\.} [::prodera::char::at [regsub {^d\.} $quantity {}] $x $y]]
    set program {
        FILENAME == nominal && $1 ~ /^s\.POINT$/ && $2 == "=" { shared = $3; found = 1 }
        FILENAME == nominal && $1 ~ /^d\.POINT$/ && $2 == "=" { plain = $3; seen = 1 }
        FILENAME != nominal && $1 ~ /^k[0-9]+\.d\.POINT$/ && $2 == "=" { total += $3; n++ }
        END {
            if (n < 1 || !(found || seen)) { print n, "none"; exit }
            printf "%d %.12g\n", n, total / n - (found ? shared : plain)
        }
    }
    set reply [exec awk -v nominal=$nominal [string map [list POINT $point] $program] $nominal {*}$files]
    lassign $reply count shift
    if {$shift eq "none"} {
        return -code error -errorcode {PRODERA HAND} "the results hold $count values of [::prodera::char::at $quantity $x $y] or no nominal value"
    }
    return [list $count $shift]
}

# Verdicts of the hand check of a mean shift
#
# The recomputed shift must equal the model's sample shift at the point
# within one part in a million (or 1e-9 ns), which a sign error or a factor
# of 2 would not; the written shift must equal the model's fitted shift
# there to the Liberty file's six digits, and lie within three standard
# errors of a mean (3 sigma / sqrt(n)) of the recomputed one.
proc ::prodera::proof::shift_verdict {label raw model fitted written sigma count} {
    foreach {name value} [list "the recomputed shift" $raw "the model's sample shift" $model \
            "the model's fitted shift" $fitted "the written shift" $written "the sample sigma" $sigma] {
        if {![::prodera::stats::finite $value]} {
            return [dict create failed 1 lines [list "FAIL $label: $name is missing: \"$value\""]]
        }
    }
    set same [expr {abs($model - $raw) <= max(1e-6 * abs($raw), 1e-9)}]
    set copied [expr {abs($written - $fitted) <= max(1e-5 * abs($fitted), 1e-9)}]
    set bound [expr {3.0 * $sigma / sqrt($count)}]
    set near [expr {abs($written - $raw) <= $bound}]
    set lines [list [format "%s %s: mean shift recomputed %+.4f ps, model %+.4f ps" [expr {$same ? "pass" : "FAIL"}] $label \
        [expr {1000 * $raw}] [expr {1000 * $model}]] \
        [format "%s %s: written %+.4f ps, the model's fit %+.4f ps, %+.4f ps from the recomputed shift (%.4f ps allowed)" \
            [expr {$copied && $near ? "pass" : "FAIL"}] $label [expr {1000 * $written}] [expr {1000 * $fitted}] \
            [expr {1000 * ($written - $raw)}] [expr {1000 * $bound}]]]
    return [dict create failed [expr {!$same + !($copied && $near)}] lines $lines]
}

# Verdicts of the hand check of a sample sigma
#
# The recomputed sigma must equal the model's sample sigma at the point
# within one part in a million, and the written sigma must lie within 20 %
# of it, which a factor of 2 or the other edge's sigma would not.
proc ::prodera::proof::sigma_verdict {label raw model written} {
    set lines {}
    set failed 0
    foreach {name value} [list "the model's sample sigma" $model "the written sigma" $written] {
        if {![::prodera::stats::finite $value] || $value <= 0} {
            lappend lines "FAIL $label: $name is missing or not positive: \"$value\""
            incr failed
        }
    }
    if {![::prodera::stats::finite $raw] || $raw <= 0} {
        lappend lines "FAIL $label: no sigma recomputed from the raw lines"
        return [dict create failed [incr failed] lines $lines]
    }
    if {$failed} {
        return [dict create failed $failed lines $lines]
    }
    set same [expr {abs($model - $raw) <= 1e-6 * $raw}]
    set near [expr {abs($written - $raw) <= 0.2 * $raw}]
    lappend lines [format "%s %s: recomputed %.4f ps, model %.4f ps" [expr {$same ? "pass" : "FAIL"}] $label \
        [expr {1000 * $raw}] [expr {1000 * $model}]]
    lappend lines [format "%s %s: written %.4f ps, %+.1f %% from the recomputed sigma (20 %% allowed)" \
        [expr {$near ? "pass" : "FAIL"}] $label [expr {1000 * $written}] [expr {100 * ($written / $raw - 1)}]]
    return [dict create failed [expr {!$same + !$near}] lines $lines]
}

# Gate capacitance of a cell's transistors from their sizes (pF)
#
# Sums eps0 * epsr / toxo * W * (L + 2 * lov) over the devices of the netlist
# that a pin drives, with toxo and lov of each device type.
proc ::prodera::proof::gate_capacitance {text pin parameters} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [lindex $words 2] ne $pin} {
            continue
        }
        set model [lindex $words 5]
        if {![dict exists $parameters $model]} {
            return -code error -errorcode {PRODERA HAND} "no oxide parameters of $model"
        }
        if {![regexp {\mw=([0-9.]+)(n|u)\M} $line -> w wunit] || ![regexp {\ml=([0-9.]+)(n|u)\M} $line -> l lunit]} {
            return -code error -errorcode {PRODERA HAND} "no w and l in \"$line\""
        }
        set width [expr {$w * ($wunit eq "u" ? 1e-6 : 1e-9)}]
        set length [expr {$l * ($lunit eq "u" ? 1e-6 : 1e-9)}]
        dict with parameters $model {}
        set total [expr {$total + 8.8541878e-12 * $epsr / $toxo * $width * ($length + 2.0 * $lov)}]
        incr found
    }
    if {!$found} {
        return -code error -errorcode {PRODERA HAND} "no transistor gate on $pin"
    }
    return [expr {$total * 1e12}]
}

# Oxide parameters of the kit's low-voltage transistors from its model file
proc ::prodera::proof::oxide {text} {
    set found [dict create]
    foreach {model name} {sg13_lv_nmos nmos sg13_lv_pmos pmos} {
        if {![regexp "toxo\\s*=\\s*'(\[0-9.e+-\]+)\\*sg13g2_lv_${name}_toxo'\\s+epsroxo\\s*=\\s*(\[0-9.e+-\]+)" $text -> toxo epsr]} {
            return -code error -errorcode {PRODERA HAND} "the model file gives no toxo and epsroxo of $model"
        }
        set start [string first "sg13g2_lv_${name}_toxo" $text]
        if {![regexp -start $start {lov\s*=\s*'([0-9.e+-]+)} $text -> lov]} {
            return -code error -errorcode {PRODERA HAND} "the model file gives no lov of $model"
        }
        dict set found $model [dict create toxo $toxo epsr $epsr lov $lov]
    }
    return $found
}

# Bound of the pin capacitance hand check: the measured capacitance over the
# gate capacitance from the sizes. The input cannot draw more charge than
# fills both gates over their area and overlaps, and each transistor is
# inverted over about half of the swing.
namespace eval ::prodera::proof {
    variable capacitance_share {0.5 1.0}
}

# Verdict of the pin capacitance hand check
proc ::prodera::proof::capacitance_verdict {label measured estimate} {
    variable capacitance_share
    lassign $capacitance_share least most
    foreach {name value} [list "measured capacitance" $measured "gate capacitance" $estimate] {
        if {![::prodera::stats::finite $value] || $value <= 0} {
            return [dict create failed 1 lines [list "FAIL $label: the $name is missing or not positive: \"$value\""]]
        }
    }
    set share [expr {$measured / $estimate}]
    set verdict [expr {$share >= $least && $share <= $most ? "pass" : "FAIL"}]
    return [dict create failed [expr {$verdict eq "FAIL"}] lines [list [format \
        "%s %s: pin capacitance %.4f fF, gate capacitance from the sizes %.4f fF, share %.3f (%.1f to %.1f allowed)" \
        $verdict $label [expr {1000 * $measured}] [expr {1000 * $estimate}] $share $least $most]]]
}

# Hand checks of the written library that signoff does not re-simulate
#
# The sample sigma and mean shift of sg13g2_dfrbp_1 CLK to Q, rise and fall,
# at the first point of the sigma grid, recomputed from the raw results
# lines; and the pin capacitance of sg13g2_inv_1 A against its transistors'
# gate capacitance.
proc ::prodera::proof::hand {corner path} {
    set library [::prodera::lookup::read $path]
    set lines {}
    set failed 0
    set name sg13g2_dfrbp_1
    set cell [::prodera::measure::cell $name]
    set model [::prodera::model::load [file join $::prodera::char::root build char $corner $name.A.tcl]]
    set index [dict get $model indexes delay]
    set x [lindex $index 0 0]
    set y [lindex $index 1 0]
    set files [glob -nocomplain [file join $::prodera::char::root build run $corner-$name-sample-A-\[0-9\]*/results.txt]]
    set nominal [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]
    foreach {case table} {clk_q_rise ocv_sigma_cell_rise clk_q_fall ocv_sigma_cell_fall} {
        set quantity d.$case.Q.delay
        set label "$name CLK to Q $table at $x ns, $y pF"
        set raw ""
        set sampled ""
        set written ""
        catch {set raw [lindex [raw_sigma $files $quantity $x $y] 1]}
        foreach entry [dict get $model tables] {
            if {[dict get $entry quantity] eq $quantity} {
                foreach point [dict get $entry fit points] {
                    if {[dict get $point x] == $x && [dict get $point y] == $y} {
                        set sampled [expr {sqrt([dict get $point variance])}]
                    }
                }
            }
        }
        catch {
            lassign [::prodera::lookup::table $library $name Q CLK rising_edge $table] index1 index2 values
            set written [::prodera::table::interpolate $index1 $index2 $values $x $y]
        }
        set verdict [sigma_verdict $label $raw $sampled $written]
        incr failed [dict get $verdict failed]
        lappend lines {*}[dict get $verdict lines]

        # Recompute the mean shift at the same point
        set shifted [string map {ocv_sigma_ ocv_mean_shift_} $table]
        set label "$name CLK to Q $shifted at $x ns, $y pF"
        lassign {"" "" "" "" 1} moved pointShift fittedShift writtenShift count
        catch {lassign [raw_shift $files $nominal $quantity $x $y] count moved}
        foreach entry [dict get $model tables] {
            if {[dict get $entry quantity] eq $quantity} {
                set fittedShift [lindex [dict get $entry shift_table] 0 0]
            }
        }
        catch {
            set statistics [::prodera::model::read_statistics [file join $::prodera::char::root build char $corner $name.A.stats]]
            foreach record [dict get $statistics tables] {
                if {[dict get $record kind] eq "delay" && [dict get $record table] eq [string map {ocv_sigma_ ""} $table] && [dict get $record arc] == 0} {
                    set pointShift [dict get [lindex [dict get $record points] 0] shift]
                }
            }
        }
        catch {
            lassign [::prodera::lookup::table $library $name Q CLK rising_edge $shifted] index1 index2 values
            set writtenShift [::prodera::table::interpolate $index1 $index2 $values $x $y]
        }
        set verdict [shift_verdict $label $moved $pointShift $fittedShift $writtenShift $raw $count]
        incr failed [dict get $verdict failed]
        lappend lines {*}[dict get $verdict lines]
    }

    # Compare the inverter's pin capacitance with its gates
    set handle [open [file join [dict get [::prodera::kit::paths] models] sg13g2_moslv_parm.lib]]
    set text [read $handle]
    close $handle
    set estimate [gate_capacitance [dict get [::prodera::kit::subckt sg13g2_inv_1] text] A [oxide $text]]
    set measured ""
    foreach cellGroup [::prodera::lookup::Children $library cell sg13g2_inv_1] {
        foreach pin [::prodera::lookup::Children $cellGroup pin A] {
            if {[dict exists $pin attributes capacitance]} {
                set measured [dict get $pin attributes capacitance]
            }
        }
    }
    set verdict [capacitance_verdict "sg13g2_inv_1 A" $measured $estimate]
    incr failed [dict get $verdict failed]
    lappend lines {*}[dict get $verdict lines]
    return [dict create failed $failed lines $lines]
}

# Study of the clock gate's full-high-phase rule
#
# Searches every enabled setup and hold side of a clock gate at the corners
# and the centre of the constraint start index twice: by the full clock-gate
# criterion, and by its rise alone (a 50 % crossing within 1.1 times the
# reference delay), which a pulse cut short in the high phase passes.
# Returns a list of rows {quantity data clock full rise}, values in ns.
proc ::prodera::proof::pulse_study {name corner} {
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]
    set context [::prodera::measure::context $corner]
    set load [dict get $context first_load]
    set tolerance [dict get $::prodera::char::search nominal]
    set folder [::prodera::char::folder $corner $name pulse-study]
    ::prodera::char::prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] section] \
        "$name pulse study" pulse-study
    set session [::prodera::ngspice::start $folder deck.sp]
    set rows {}
    try {
        ::prodera::ngspice::run $session [list [::prodera::measure::saved $cell]]
        foreach pair [::prodera::char::pairs $cell] {
            lassign [lindex $pair 0] setup edge
            if {[::prodera::measure::criterion $setup] ne "gate" || ![dict get $setup $edge expect]} {
                continue
            }
            foreach point [StudyPoints $corner] {
                lassign $point data clock
                set reference [::prodera::measure::reference $session $cell $context $setup $edge $data $clock $load]
                foreach member [lsearch -all -inline -not -exact $pair {}] {
                    lassign $member arc arcEdge
                    set guess [expr {[string match setup* [dict get $arc type]] ? 0.1 : 0.0}]
                    set full [::prodera::measure::constraint_point $session $cell $context $arc $arcEdge \
                        $data $clock $load $reference $guess 0.02 $tolerance]
                    set evaluate [list ::prodera::proof::RiseAlone \
                        [::prodera::measure::Evaluator $session $cell $context $arc $arcEdge $data $clock $load $reference] \
                        $reference]
                    set rise [::prodera::search::threshold $evaluate $guess 0.02 $tolerance 24 1.0]
                    lappend rows [list c.[::prodera::measure::arc_name $arc].$arcEdge $data $clock \
                        [dict get $full value] [dict get $rise value]]
                }
            }
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    if {![llength $rows]} {
        return -code error -errorcode {PRODERA STUDY} "$name has no enabled clock-gate constraint"
    }
    return $rows
}

# Judge an enabled clock-gate run by its rise alone
proc ::prodera::proof::RiseAlone {evaluate reference separation} {
    set result [{*}$evaluate $separation]
    set delay [dict get $result delay]
    if {$delay eq ""} {
        return [dict create pass 0 margin "" delay ""]
    }
    set margin [expr {1.1 * $reference - $delay}]
    return [dict create pass [expr {$margin >= 0}] margin $margin delay $delay]
}

# Direct Monte Carlo at one delay point off the sigma grid
#
# Seed base of the direct runs, which no seed set shares: sample k of a run
# draws from seed base + 1000 k (seed set A starts at 1, B at 50000001)
namespace eval ::prodera::proof {
    variable offgrid {base 90000001 samples 1000}
}

# Run the direct samples of one delay case at one point of the full index
#
# The point must lie on the nominal run's index, off the sigma grid. The
# samples are one job of the engine's own sample runs (every sample a fresh
# draw, setseed before mc_source), cached like any job. Returns the results.
proc ::prodera::proof::offgrid_run {name corner case transition load} {
    variable offgrid
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]
    if {![dict exists $cell cases $case]} {
        return -code error -errorcode {PRODERA INPUT} "$name has no delay case $case"
    }
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set grids $::prodera::char::grids
    foreach axis {1 2} value [list $transition $load] {
        set index [::prodera::char::index $delay delay $axis]
        if {[lsearch -exact -real $index $value] < 0} {
            return -code error -errorcode {PRODERA INPUT} "$value is not on index_$axis of $name: $index"
        }
        set onGrid($axis) [expr {[lsearch -exact -real [::prodera::table::subset $index [dict get $grids delay]] $value] >= 0}]
    }
    if {$onGrid(1) && $onGrid(2)} {
        return -code error -errorcode {PRODERA INPUT} "$transition ns, $load pF is a point of the sigma grid"
    }
    set plan [::prodera::char::PointPlan $cell [list delay $case $transition $load] $delay {}]
    set base [dict get $offgrid base]
    set count [dict get $offgrid samples]
    set job [list offgrid $name $corner base $base count $count point $plan mismatch [::prodera::kit::mismatch]]
    return [::prodera::char::job [::prodera::char::folder $corner $name offgrid-$case] $cell $corner \
        [dict get [::prodera::kit::corner $corner] mismatch_section] $job \
        [list ::prodera::char::Samples $cell $corner $base 0 $count [list $plan] delay]]
}

# Nominal values of a delay case at one point with every output at the
# same load, as the Monte Carlo runs load them, so that a direct mean shift
# is taken against the loading its samples had
proc ::prodera::proof::offgrid_nominal {name corner case transition load} {
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]
    if {![dict exists $cell cases $case]} {
        return -code error -errorcode {PRODERA INPUT} "$name has no delay case $case"
    }
    set job [list offgrid-nominal $name $corner case $case transition $transition load $load]
    return [::prodera::char::job [::prodera::char::folder $corner $name offgrid-nominal-$case] $cell $corner \
        [dict get [::prodera::kit::corner $corner] section] $job \
        [list ::prodera::proof::SharedPoint $cell $corner $case $transition $load]]
}

# Measure one shared-load point into the job's results as s.CASE.PIN.QUANTITY
proc ::prodera::proof::SharedPoint {cell corner case transition load session} {
    set context [::prodera::measure::context $corner]
    dict for {key value} [::prodera::measure::delay_point $session $cell $context $case $transition $load] {
        dict set ::prodera::char::results [::prodera::char::at s.$case.$key $transition $load] $value
    }
}

# Sigma and mean shift of the direct samples held to a model's
#
# results are those of offgrid_run, nominal those of offgrid_nominal, tables
# the model's tables. Every table of the case is compared: the fitted sigma
# agrees when it lies within 20 % of the direct sigma or 0.5 ps, whichever
# is larger, and the written mean shift when it lies within three standard
# errors of the difference of the two means, 3 sqrt(sigma^2 / n + s^2 / m)
# for the direct sigma and count and the model's sigma and sample count.
# The direct shift is taken against the nominal run loaded as the samples
# were. Returns a dict: lines, failed and missed, the tables that missed.
proc ::prodera::proof::offgrid_judge {results nominal model case transition load} {
    variable offgrid
    set lines {}
    set failed 0
    set missed {}
    set found 0
    set cell [::prodera::measure::cell [dict get $model name]]
    foreach table [dict get $model tables] {
        if {![string match d.$case.* [dict get $table quantity]]} {
            continue
        }
        incr found
        set label "[::prodera::model::Label $cell $table] at $transition ns, $load pF"
        set values {}
        set missing 0
        for {set sample 0} {$sample < [dict get $offgrid samples]} {incr sample} {
            set key [::prodera::char::at k$sample.[dict get $table quantity] $transition $load]
            if {[dict exists $results $key] && [string is double -strict [dict get $results $key]]} {
                lappend values [dict get $results $key]
            } else {
                incr missing
            }
        }
        if {$missing || [llength $values] < 2} {
            lappend lines "FAIL $label: $missing of the direct samples have no value"
            incr failed
            continue
        }
        set direct [::prodera::stats::sigma $values]
        set fitted [::prodera::model::Sigma [dict get $table fit] $transition $load]
        set pass [expr {abs($fitted - $direct) <= [::prodera::model::Allowed $direct]}]

        # Take the direct shift against the nominal loaded as the samples were
        set key [::prodera::model::NominalKey $nominal [dict get $table quantity] $transition $load]
        if {![dict exists $nominal $key] || ![::prodera::stats::finite [dict get $nominal $key]]} {
            lappend lines "FAIL $label: the nominal run has no value $key for the mean shift"
            incr failed
            lappend missed $table
            continue
        }
        set count [llength $values]
        set shift [expr {[::prodera::stats::mean $values] - [dict get $nominal $key]}]
        set written [::prodera::table::interpolate {*}[dict get $model indexes [dict get $table index]] \
            [dict get $table shift_table] $transition $load]
        set bound [expr {3.0 * sqrt($direct ** 2 / $count + $fitted ** 2 / [dict get $model samples])}]
        set moved [expr {abs($written - $shift) <= $bound}]
        if {!$pass || !$moved} {
            incr failed
            lappend missed $table
        }
        lappend lines [format "%s %s: sigma direct %.3f ps (%d samples, standard error %.3f ps), %s form %.3f ps, %+.1f %% (20 %% or 0.5 ps allowed); mean shift direct %+.3f ps (standard error %.3f ps), written %+.3f ps, %+.3f ps apart (%.3f ps allowed)" \
            [expr {$pass && $moved ? "pass" : "FAIL"}] $label [expr {1000 * $direct}] $count \
            [expr {1000 * [::prodera::fit::sigma_error $direct $count [::prodera::stats::kurtosis $values]]}] [dict get $table fit form] \
            [expr {1000 * $fitted}] [expr {100 * ($fitted / $direct - 1)}] \
            [expr {1000 * $shift}] [expr {1000 * $direct / sqrt($count)}] [expr {1000 * $written}] \
            [expr {1000 * ($written - $shift)}] [expr {1000 * $bound}]]
    }
    if {!$found} {
        lappend lines "FAIL [dict get $model name]: the model has no table of case $case"
        incr failed
    }
    return [dict create lines $lines failed $failed missed $missed]
}

package provide prodera::proof 0.1

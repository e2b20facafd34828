# Sample searches against full searches of the same draws

package require prodera::char
package require prodera::stats

namespace eval ::prodera::draws {
    # Constraint pair whose setup and hold are compared
    variable pair 0

    # Tolerance of the full search (ns)
    variable fine 0.0001

    # Largest relative difference of the two sigmas of a point
    variable agreement 0.03

    # Quantity whose sigmas the check compares, at the smallest transitions
    variable watched c.D.hold_rising.fall
}

# Draws of the comparison at the smallest and the largest transitions
#
# Each is a dict of pair, data, clock, sample and position, where position is
# the point's place in a sample of seed set A, so that every draw is the one
# that the Monte Carlo job of that sample made. ends picks the index ends,
# 0 for the smallest transitions and end for the largest.
proc ::prodera::draws::chosen {cell delay constraint samples {ends {0 end}}} {
    variable pair
    set points [::prodera::char::sample_points $cell $delay $constraint]
    set nominal [dict get $constraint $pair]
    set index1 [::prodera::char::index $nominal constraint 1]
    set index2 [::prodera::char::index $nominal constraint 2]
    set found {}
    foreach end $ends {
        set data [lindex $index1 $end]
        set clock [lindex $index2 $end]
        set position [lsearch -exact $points [list constraint $pair $data $clock]]
        if {$position < 0} {
            return -code error -errorcode {PRODERA DRAWS} "no constraint point $data, $clock of pair $pair in a sample"
        }
        foreach sample $samples {
            lappend found [dict create pair $pair data $data clock $clock sample $sample position $position]
        }
    }
    return $found
}

# Draws and quantities that a comparison must hold: {quantity data clock sample}
proc ::prodera::draws::expected {name corner samples {ends {0 end}}} {
    variable pair
    set cell [::prodera::measure::cell $name]
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set constraint [::prodera::char::nominal_pairs $cell $corner]
    set members [lsearch -all -inline -not -exact [lindex [::prodera::char::pairs $cell] $pair] {}]
    set found {}
    foreach draw [chosen $cell $delay $constraint $samples $ends] {
        foreach member $members {
            lassign $member arc edge
            lappend found [list c.[::prodera::measure::arc_name $arc].$edge [dict get $draw data] [dict get $draw clock] [dict get $draw sample]]
        }
    }
    return $found
}

# Draws of the watched quantity at the smallest transitions
proc ::prodera::draws::spread {name corner samples} {
    variable watched
    return [lsearch -all -inline -exact -index 0 [expected $name $corner $samples 0] $watched]
}

# Whether a list of {quantity data clock sample} holds a draw
proc ::prodera::draws::Holds {wanted quantity data clock sample} {
    foreach draw $wanted {
        lassign $draw otherQuantity otherData otherClock otherSample
        if {$otherQuantity eq $quantity && $otherData == $data && $otherClock == $clock && $otherSample == $sample} {
            return 1
        }
    }
    return 0
}

# Whether a record is the draw of a quantity, point and sample
proc ::prodera::draws::Matches {record quantity data clock sample} {
    return [expr {[dict get $record quantity] eq $quantity && [dict get $record data] == $data
        && [dict get $record clock] == $clock && [dict get $record sample] == $sample}]
}

# Search each draw both ways
#
# Returns one record a draw and quantity: a dict of quantity, data, clock,
# sample, seed, fast, full, and the probes of each search. A draw that fails
# has an empty fast and full and its message under error. wanted, a list of
# {quantity data clock sample}, limits the searches to those draws; a draw
# with no quantity wanted is not run at all.
proc ::prodera::draws::run {name corner samples {wanted all}} {
    variable fine
    set cell [::prodera::char::conditioned [::prodera::measure::cell $name] $corner]
    set context [::prodera::measure::context $corner]
    set delay [::prodera::char::read_results [file join [::prodera::char::folder $corner $name nominal-delay] results.txt]]
    set constraint [::prodera::char::nominal_pairs $cell $corner]
    set load [lindex [::prodera::char::index $delay delay 2] 0]
    set base [dict get $::prodera::char::seeds A]
    set draws [chosen $cell $delay $constraint $samples]
    set models [::prodera::char::predictors $cell $corner $constraint]

    set folder [::prodera::char::folder $corner $name draws]
    ::prodera::char::prepare $folder $cell $corner [dict get [::prodera::kit::corner $corner] mismatch_section] \
        "$name sample and full searches" draws
    set session [::prodera::ngspice::start $folder deck.sp]
    set records {}
    try {
        foreach draw $draws {
            dict with draw {}
            set seed [expr {$base + 1000 * $sample + $position}]
            set point [list constraint $pair $data $clock]
            set plan [::prodera::char::PointPlan $cell $point $delay $constraint $models]
            set members [lsearch -all -inline -not -exact [lindex [::prodera::char::pairs $cell] $pair] {}]
            set searched $members
            if {$wanted ne "all"} {
                set searched [lmap member $members {
                    lassign $member arc arcEdge
                    if {![Holds $wanted c.[::prodera::measure::arc_name $arc].$arcEdge $data $clock $sample]} {
                        continue
                    }
                    set member
                }]
            }
            if {![llength $searched]} {
                continue
            }

            # Share one reference run, made on the setup arc, between both members
            ::prodera::ngspice::run $session [list "setseed $seed" mc_source [::prodera::measure::saved $cell 1]]
            try {
                lassign [::prodera::char::draw_reference $session $cell $context $plan $load] reference crossings
            } trap {PRODERA} {message} {
                set reference ""
            }
            foreach member $searched {
                lassign $member arc arcEdge
                set quantity c.[::prodera::measure::arc_name $arc].$arcEdge
                set record [dict create quantity $quantity data $data clock $clock sample $sample seed $seed \
                    fast "" full "" fast_steps "" full_steps "" error ""]
                if {$reference eq ""} {
                    dict set record error "no reference run: $message"
                    lappend records $record
                    continue
                }
                set start [dict get $plan start $quantity]
                set step [::prodera::char::draw_step $plan $quantity $data $clock]
                try {
                    set fast [::prodera::measure::constraint_draw $session $cell $context $arc $arcEdge \
                        $data $clock $load $reference $start [dict get $plan trace $quantity] \
                        $step [dict get $::prodera::char::search sample] [::prodera::char::sample_share $data $clock] \
                        [::prodera::char::first_probe $plan $quantity $crossings]]
                    set full [::prodera::search::threshold [::prodera::measure::Evaluator $session $cell $context \
                        $arc $arcEdge $data $clock $load $reference] $start $step $fine 40 1.0]
                    dict set record fast [dict get $fast value]
                    dict set record full [dict get $full value]
                    dict set record fast_steps [dict get $fast steps]
                    dict set record full_steps [dict get $full steps]
                } trap {PRODERA} {message} {
                    dict set record error $message
                }
                lappend records $record
                puts [format "draw %s at %s, %s sample %d: fast %s full %s" $quantity $data $clock $sample \
                    [dict get $record fast] [dict get $record full]]
            }
        }
    } finally {
        ::prodera::ngspice::stop $session
    }
    return $records
}

# Hold every expected draw to its full search
#
# expected is a list of {quantity data clock sample}. Returns a dict: failed
# (a count) and lines, one a draw, each starting with pass or FAIL.
proc ::prodera::draws::judge {records expected tolerance} {
    set lines {}
    set failed 0
    foreach wanted $expected {
        lassign $wanted quantity data clock sample
        set found ""
        foreach record $records {
            if {[Matches $record $quantity $data $clock $sample]} {
                set found $record
            }
        }
        set label [format "%s at %s, %s sample %s" $quantity $data $clock $sample]
        if {$found eq ""} {
            lappend lines "FAIL $label: no record of this draw"
            incr failed
            continue
        }
        set fast [dict get $found fast]
        set full [dict get $found full]
        if {![::prodera::stats::finite $fast] || ![::prodera::stats::finite $full]} {
            lappend lines "FAIL $label: no value from both searches ([dict get $found error])"
            incr failed
            continue
        }
        set difference [expr {$fast - $full}]
        if {abs($difference) > $tolerance} {
            lappend lines [format "FAIL %s: sample search %.4f ps, full search %.4f ps, difference %.4f ps over %.4f ps" \
                $label [expr {1000 * $fast}] [expr {1000 * $full}] [expr {1000 * $difference}] [expr {1000 * $tolerance}]]
            incr failed
        } else {
            lappend lines [format "pass %s: sample search %.4f ps, full search %.4f ps, difference %.4f ps" \
                $label [expr {1000 * $fast}] [expr {1000 * $full}] [expr {1000 * $difference}]]
        }
    }
    return [dict create failed $failed lines $lines]
}

# Sigma of each point's draws by either search
#
# Returns one dict a point: quantity, data, clock, count, fast and full
# sigma, and their relative difference. A point with a draw that has no value
# raises an error.
proc ::prodera::draws::sigmas {records} {
    set points [dict create]
    foreach record $records {
        set key [list [dict get $record quantity] [dict get $record data] [dict get $record clock]]
        dict lappend points $key $record
    }
    set found {}
    dict for {key group} $points {
        lassign $key quantity data clock
        set fast {}
        set full {}
        foreach record $group {
            if {![::prodera::stats::finite [dict get $record fast]] || ![::prodera::stats::finite [dict get $record full]]} {
                return -code error -errorcode {PRODERA DRAWS} \
                    "$quantity at $data, $clock: sample [dict get $record sample] has no value from both searches"
            }
            lappend fast [dict get $record fast]
            lappend full [dict get $record full]
        }
        set fastSigma [::prodera::stats::sigma $fast]
        set fullSigma [::prodera::stats::sigma $full]
        if {$fullSigma <= 0} {
            return -code error -errorcode {PRODERA DRAWS} "$quantity at $data, $clock: the full searches have no spread"
        }
        lappend found [dict create quantity $quantity data $data clock $clock count [llength $group] \
            fast $fastSigma full $fullSigma difference [expr {$fastSigma / $fullSigma - 1.0}]]
    }
    return $found
}

# Hold the two sigmas of each point to each other
#
# expected is a list of {quantity data clock sample}, every draw of every
# point. Returns a dict: failed (a count), lines, one a point, each starting
# with pass or FAIL, and points, one a point, each a dict as sigmas gives it
# with its verdict added. A point that misses a draw, has two records of one,
# or has a draw with no value from both searches fails without sigmas.
proc ::prodera::draws::agree {records expected} {
    variable agreement

    # Group the expected draws by point
    set groups [dict create]
    foreach draw $expected {
        lassign $draw quantity data clock sample
        set key [list $quantity $data $clock]
        if {![dict exists $groups $key] || $sample ni [dict get $groups $key]} {
            dict lappend groups $key $sample
        }
    }
    if {![dict size $groups]} {
        return [dict create failed 1 lines [list "FAIL no point to compare by sigma"] points {}]
    }

    set lines {}
    set points {}
    set failed 0
    dict for {key samples} $groups {
        lassign $key quantity data clock
        set label [format "%s at %s, %s" $quantity $data $clock]

        # Collect one valued record a draw
        set group {}
        set faults {}
        foreach sample $samples {
            set found {}
            foreach record $records {
                if {[Matches $record $quantity $data $clock $sample]} {
                    lappend found $record
                }
            }
            if {[llength $found] != 1} {
                lappend faults "sample $sample has [llength $found] records"
                continue
            }
            set record [lindex $found 0]
            if {![::prodera::stats::finite [dict get $record fast]] || ![::prodera::stats::finite [dict get $record full]]} {
                lappend faults "sample $sample has no value from both searches ([dict get $record error])"
                continue
            }
            lappend group $record
        }
        set point [dict create quantity $quantity data $data clock $clock count [llength $group] verdict FAIL]
        if {[llength $faults]} {
            lappend lines "FAIL $label: [llength $group] of [llength $samples] draws, [join $faults {; }]"
            lappend points $point
            incr failed
            continue
        }

        # Compare the sigmas
        try {
            set point [dict merge [lindex [sigmas $group] 0] [dict create verdict FAIL]]
        } trap {PRODERA} {message} {
            lappend lines "FAIL $label: $message"
            lappend points $point
            incr failed
            continue
        }
        set difference [dict get $point difference]
        set figures [format "%d draws, sigma %.4f ps by the sample search, %.4f ps by the full search, difference %+.2f %%" \
            [dict get $point count] [expr {1000 * [dict get $point fast]}] [expr {1000 * [dict get $point full]}] \
            [expr {100 * $difference}]]
        if {abs($difference) > $agreement} {
            lappend lines [format "FAIL %s: %s over %.0f %%" $label $figures [expr {100 * $agreement}]]
            incr failed
        } else {
            dict set point verdict pass
            lappend lines "pass $label: $figures"
        }
        lappend points $point
    }
    return [dict create failed $failed lines $lines points $points]
}

package provide prodera::draws 0.1

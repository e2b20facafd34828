# Signed constraint search

namespace eval ::prodera::search {}

# Whether a value is a finite number
proc ::prodera::search::Finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {double($value)}} number]
        && $number == $number && abs($number) < Inf}]
}

# Evaluate one separation
proc ::prodera::search::Probe {evaluate s stateName} {
    upvar 1 $stateName state
    set reply [uplevel #0 [linsert $evaluate end $s]]
    if {[catch {dict get $reply pass} pass] || $pass ni {0 1}} {
        return -code error -errorcode {PRODERA EVALUATE}  "evaluate at separation $s gave a garbled reply (no pass of 0 or 1): \"$reply\""
    }
    set margin ""
    if {[dict exists $reply margin]} {
        set margin [dict get $reply margin]
    }
    if {$margin ne "" && ![Finite $margin]} {
        return -code error -errorcode {PRODERA EVALUATE}  "evaluate at separation $s gave a garbled margin: \"$margin\""
    }
    dict incr state steps
    dict lappend state trace [list $s $pass $margin]

    # Drop a margin whose sign contradicts pass, because it cannot place the zero
    set usable $margin
    if {$margin ne "" && (($pass && $margin < 0) || (!$pass && $margin > 0))} {
        set usable ""
    }
    return [list $pass $usable]
}

# Separations tried so far
proc ::prodera::search::Tried {state} {
    return [join [lmap entry [dict get $state trace] {
        format "%g (%s)" [lindex $entry 0] [expr {[lindex $entry 1] ? "pass" : "fail"}]
    }] ", "]
}

# Least passing separation, bracketed from a start and narrowed
#
# slope, where given, is the expected change of the margin per unit of
# separation near the limit; it sets the first stride.
proc ::prodera::search::threshold {evaluate start step tolerance maxsteps {slope ""}} {
    foreach {name value} [list start $start step $step tolerance $tolerance] {
        if {![Finite $value]} {
            return -code error -errorcode {PRODERA INPUT} "threshold: $name is not a finite number: \"$value\""
        }
    }
    if {$step <= 0 || $tolerance <= 0} {
        return -code error -errorcode {PRODERA INPUT}  "threshold: step and tolerance must be positive, got $step and $tolerance"
    }
    if {![string is integer -strict $maxsteps] || $maxsteps < 2} {
        return -code error -errorcode {PRODERA INPUT}  "threshold: maxsteps must be an integer of at least 2, got \"$maxsteps\""
    }
    set state [dict create steps 0 trace {}]

    if {$slope ne "" && (![Finite $slope] || $slope <= 0)} {
        return -code error -errorcode {PRODERA INPUT} "threshold: slope must be a positive number, got \"$slope\""
    }

    # Widen from the start until pass and fail straddle
    # With a slope of the margin, the first stride reaches a little past the
    # zero that the first margin points to, within 8 steps.
    set s [expr {double($start)}]
    lassign [Probe $evaluate $s state] first margin
    set direction [expr {$first ? -1.0 : 1.0}]
    set stride [expr {double($step)}]
    if {$slope ne "" && [Finite $margin] && ($margin >= 0) == $first} {
        set stride [expr {min(8.0 * $step, max($tolerance, 1.25 * abs($margin) / $slope))}]
    }
    while 1 {
        if {[dict get $state steps] >= $maxsteps} {
            return -code error -errorcode {PRODERA STRADDLE}  "threshold: no pass and fail straddle after $maxsteps evaluations from $start, step $step: [Tried $state]"
        }
        set next [expr {$s + $direction * $stride}]
        lassign [Probe $evaluate $next state] pass next_margin
        if {$pass != $first} {
            break
        }
        set s $next
        set margin $next_margin
        set stride [expr {2.0 * $stride}]
    }
    if {$first} {
        lassign [list $next $next_margin $s $margin] lower low_margin upper up_margin
    } else {
        lassign [list $s $margin $next $next_margin] lower low_margin upper up_margin
    }

    # Narrow by Illinois regula falsi, or bisection without both margins
    set low_weight $low_margin
    set up_weight $up_margin
    set moved ""
    set widths [list Inf Inf]
    while {$upper - $lower >= $tolerance} {
        if {[dict get $state steps] >= $maxsteps} {
            return -code error -errorcode {PRODERA SEARCH}  "threshold: bracket $lower (fail) to $upper (pass) is still wider than $tolerance after $maxsteps evaluations"
        }

        # Bisect when two probes did not halve the bracket
        # A margin that bends hard on one side keeps regula falsi crawling
        # along the other end by half a tolerance a probe.
        set width [expr {$upper - $lower}]
        set crawling [expr {$width > 0.5 * [lindex $widths 0]}]
        set widths [list [lindex $widths 1] $width]
        set s [expr {($lower + $upper) / 2.0}]
        if {!$crawling && $low_weight ne "" && $up_weight ne "" && $up_weight > $low_weight} {
            set s [expr {$lower - $low_weight * ($upper - $lower) / ($up_weight - $low_weight)}]

            # Keep the probe half a tolerance inside, so that the bracket closes
            set s [expr {min(max($s, $lower + $tolerance / 2.0), $upper - $tolerance / 2.0)}]
        }
        lassign [Probe $evaluate $s state] pass margin
        if {$pass} {
            set upper $s
            set up_margin $margin
            set up_weight $margin
            if {$moved eq "upper" && $low_weight ne ""} {
                set low_weight [expr {$low_weight / 2.0}]
            }
            set moved upper
        } else {
            set lower $s
            set low_margin $margin
            set low_weight $margin
            if {$moved eq "lower" && $up_weight ne ""} {
                set up_weight [expr {$up_weight / 2.0}]
            }
            set moved lower
        }
    }

    # Report the zero of the margins, or else the least passing separation
    set value $upper
    if {$low_margin ne "" && $up_margin ne "" && $up_margin > $low_margin} {
        set zero [expr {$lower - $low_margin * ($upper - $lower) / ($up_margin - $low_margin)}]
        if {$zero >= $lower && $zero <= $upper} {
            set value $zero
        }
    }
    return [dict create value $value lower $lower upper $upper  steps [dict get $state steps] trace [dict get $state trace]]
}

package provide prodera::search 0.1

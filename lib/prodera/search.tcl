# Signed constraint search

namespace eval ::prodera::search {
    # Share of the tolerance by which a probe meant to pass lies past the
    # estimated zero of the margin
    variable aim 0.1
}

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

# Check the common arguments of a search
proc ::prodera::search::Arguments {start step tolerance maxsteps} {
    foreach {name value} [list start $start step $step tolerance $tolerance] {
        if {![Finite $value]} {
            return -code error -level 2 -errorcode {PRODERA INPUT} "search: $name is not a finite number: \"$value\""
        }
    }
    if {$step <= 0 || $tolerance <= 0} {
        return -code error -level 2 -errorcode {PRODERA INPUT}  "search: step and tolerance must be positive, got $step and $tolerance"
    }
    if {![string is integer -strict $maxsteps] || $maxsteps < 2} {
        return -code error -level 2 -errorcode {PRODERA INPUT}  "search: maxsteps must be an integer of at least 2, got \"$maxsteps\""
    }
}

# Least passing separation, bracketed from a start and narrowed
#
# slope, where given, is the expected change of the margin per unit of
# separation near the limit; it places the second probe.
#
# known is a list of probes already run, each {separation pass margin}; the
# search then goes on from them instead of probing start first. shape, where
# given, is {trace threshold} of a similar search whose margin is taken to
# have the same shape (see Shifted).
proc ::prodera::search::threshold {evaluate start step tolerance maxsteps {slope ""} {known ""} {shape ""}} {
    Arguments $start $step $tolerance $maxsteps
    if {$slope ne "" && (![Finite $slope] || $slope <= 0)} {
        return -code error -errorcode {PRODERA INPUT} "threshold: slope must be a positive number, got \"$slope\""
    }
    foreach entry $known {
        if {[llength $entry] != 3 || ![Finite [lindex $entry 0]] || [lindex $entry 1] ni {0 1}
            || ([lindex $entry 2] ne "" && ![Finite [lindex $entry 2]])} {
            return -code error -errorcode {PRODERA INPUT} "threshold: garbled known probe \"$entry\""
        }
    }
    if {$shape ne "" && ([llength $shape] != 2 || ![Finite [lindex $shape 1]])} {
        return -code error -errorcode {PRODERA INPUT} "threshold: shape is {trace threshold}, not \"$shape\""
    }
    return [Run $evaluate $start $step $tolerance $maxsteps $slope $known $shape]
}

# Least passing separation of one Monte Carlo draw
#
# The search starts at the nominal threshold and takes the nominal margin
# slope there from the nominal search's trace, a list of {separation pass
# margin}. A probe on one side of the limit places the next by the shape of
# the nominal margin (see Shifted). share, where given, replaces the share of
# the tolerance by which a probe meant to pass lies past the estimated zero.
#
# A criterion whose failing runs give no margin (a clock-gate pulse cut
# short, a latch hold) can leave the nominal trace without a passing and a
# failing probe with a margin around the threshold. Such a draw strides out
# from the nominal threshold and bisects, as a nominal search without
# margins does.
#
# first, where given, is the draw's predicted threshold, where the first
# probe goes instead of the nominal threshold; the nominal trace still
# gives the slope and the shape of the margin.
proc ::prodera::search::draw {evaluate start trace step tolerance maxsteps {share ""} {first ""}} {
    Arguments $start $step $tolerance $maxsteps
    if {$first eq ""} {
        set first $start
    } elseif {![Finite $first]} {
        return -code error -errorcode {PRODERA INPUT} "draw: the predicted threshold is not a finite number: \"$first\""
    }
    if {$share ne "" && (![Finite $share] || $share <= 0 || $share > 0.5)} {
        return -code error -errorcode {PRODERA INPUT} "draw: the share of the tolerance to aim past the zero is above 0 and at most 0.5, not \"$share\""
    }
    if {![Wellformed $trace]} {
        return -code error -errorcode {PRODERA TRACE} "draw: the nominal trace is not a list of two or more probes {separation pass margin}: \"$trace\""
    }
    try {
        set rate [slope $trace $start]
    } trap {PRODERA TRACE} {} {
        return [Run $evaluate $first $step $tolerance $maxsteps "" {} "" $share]
    }
    return [Run $evaluate $first $step $tolerance $maxsteps $rate {} [list $trace $start] $share]
}

# Whether a trace is a list of two or more probes {separation pass margin}
proc ::prodera::search::Wellformed {trace} {
    if {[catch {llength $trace} length] || $length < 2} {
        return 0
    }
    foreach entry $trace {
        if {[catch {llength $entry} size] || $size != 3 || ![Finite [lindex $entry 0]]
            || [lindex $entry 1] ni {0 1} || ([lindex $entry 2] ne "" && ![Finite [lindex $entry 2]])} {
            return 0
        }
    }
    return 1
}

# Slope of a nominal margin at its threshold, from the search trace
#
# Takes the secant through the nearest passing and the nearest failing probe
# with a margin that lie at least span apart, so that the noise of a margin
# (about 0.01 ps) does not set the slope.
proc ::prodera::search::slope {trace value {span 0.001}} {
    if {![Finite $value]} {
        return -code error -errorcode {PRODERA TRACE} "slope: threshold is not a finite number: \"$value\""
    }
    if {[catch {llength $trace} length] || $length < 2} {
        return -code error -errorcode {PRODERA TRACE} "slope: the nominal trace holds fewer than two probes: \"$trace\""
    }
    set below {}
    set above {}
    foreach entry $trace {
        if {[catch {llength $entry} size] || $size != 3} {
            return -code error -errorcode {PRODERA TRACE} "slope: garbled probe in the nominal trace: \"$entry\""
        }
        lassign $entry s pass margin
        if {![Finite $s] || $pass ni {0 1} || ($margin ne "" && ![Finite $margin])} {
            return -code error -errorcode {PRODERA TRACE} "slope: garbled probe in the nominal trace: \"$entry\""
        }
        if {$margin eq "" || ($pass && $margin < 0) || (!$pass && $margin > 0)} {
            continue
        }
        if {$pass && $s >= $value} {
            lappend above [list $s $margin]
        } elseif {!$pass && $s < $value} {
            lappend below [list $s $margin]
        }
    }
    set above [lsort -real -increasing -index 0 $above]
    set below [lsort -real -decreasing -index 0 $below]
    if {![llength $above] || ![llength $below]} {
        return -code error -errorcode {PRODERA TRACE} "slope: the nominal trace has no passing and failing probe with a margin around $value"
    }

    # Widen the pair of probes alternately until it spans enough
    set i 0
    set j 0
    while 1 {
        lassign [lindex $below $i] low lowMargin
        lassign [lindex $above $j] high highMargin
        if {$high - $low >= $span} {
            break
        }
        if {$j + 1 < [llength $above] && ($j <= $i || $i + 1 >= [llength $below])} {
            incr j
        } elseif {$i + 1 < [llength $below]} {
            incr i
        } else {
            break
        }
    }
    if {$high <= $low} {
        return -code error -errorcode {PRODERA TRACE} "slope: the nominal trace has no probes on both sides of $value"
    }
    set result [expr {($highMargin - $lowMargin) / ($high - $low)}]
    if {$result <= 0} {
        return -code error -errorcode {PRODERA TRACE} "slope: the nominal margin does not rise through $value (slope $result)"
    }
    return $result
}

# Estimated zero of the margin from one side
#
# Uses the shape of a similar margin where one is given and covers the
# probe's margin, else the secant of the two nearest probes of that side
# where both have a margin and it rises, else the given slope.
proc ::prodera::search::Extrapolate {side slope tolerance {shape ""}} {
    lassign [lindex $side 0] s margin
    if {$margin eq ""} {
        return ""
    }
    if {$shape ne ""} {
        set zero [Shifted {*}$shape $s $margin]
        if {$zero ne ""} {
            return $zero
        }
    }
    set rate $slope
    if {[llength $side] > 1} {
        lassign [lindex $side 1] other otherMargin
        if {$otherMargin ne "" && abs($s - $other) >= $tolerance / 4.0} {
            set secant [expr {($margin - $otherMargin) / ($s - $other)}]
            if {$secant > 0} {
                set rate $secant
            }
        }
    }
    if {$rate eq ""} {
        return ""
    }
    return [expr {$s - $margin / $rate}]
}

# Zero of a margin taken to be a similar margin shifted in separation
#
# A Monte Carlo draw moves the margin curve along the separation more than it
# bends it, and far from the limit the curve flattens, so that a straight
# line from one probe lands far off. The separation at which the similar
# margin (its trace and threshold) takes the probe's margin is found by
# linear interpolation between its probes, and the shift between the two
# places the zero. A margin below the trace's smallest is placed along the
# trace's first chord; one above its largest gives empty, since the passing
# margin flattens and may never reach it.
proc ::prodera::search::Shifted {trace threshold s margin} {
    set points {}
    foreach entry $trace {
        lassign $entry at pass value
        if {$value ne "" && [Finite $value] && (($pass && $value >= 0) || (!$pass && $value <= 0))} {
            lappend points [list $at $value]
        }
    }
    set points [lsort -real -index 0 $points]
    set best ""
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low s1 m1
        lassign $high s2 m2
        if {$m2 <= $m1 || $margin < $m1 || $margin > $m2} {
            continue
        }
        set at [expr {$s1 + ($margin - $m1) * ($s2 - $s1) / ($m2 - $m1)}]
        if {$best eq "" || abs($at - $threshold) < abs($best - $threshold)} {
            set best $at
        }
    }

    # Extend the failing end of the trace along its last chord
    # The failing margin steepens away from the limit, so the chord places a
    # deeper margin a little too far, which the next probe corrects.
    if {$best eq "" && [llength $points] >= 2} {
        lassign [lindex $points 0] s1 m1
        lassign [lindex $points 1] s2 m2
        if {$margin < $m1 && $m1 < 0 && $m2 > $m1} {
            set best [expr {$s1 - ($m1 - $margin) * ($s2 - $s1) / ($m2 - $m1)}]
        }
    }
    if {$best eq ""} {
        return ""
    }
    return [expr {$s - ($best - $threshold)}]
}

# Bounds and estimate of the zero from a bracket and a similar margin's shape
#
# Returns {low high estimate covered}. An end whose margin the trace covers
# gives an estimate by Shifted; the end nearer its limit, by the size of its
# margin, is taken, and covered counts such ends. An end whose margin lies beyond every margin of the trace bounds
# the zero: a passing probe past the trace's largest margin lies above the
# zero by about as much as that probe of the trace lies above its threshold,
# and a failing probe below the smallest margin about as far below. Half of
# that distance is taken, since the draw's margin is only roughly the
# similar one shifted.
proc ::prodera::search::Bounds {trace threshold lower lowMargin upper upMargin} {
    set largest ""
    set smallest ""
    foreach entry $trace {
        lassign $entry at pass value
        if {$value eq "" || ![Finite $value] || ($pass && $value < 0) || (!$pass && $value > 0)} {
            continue
        }
        if {$largest eq "" || $value > [lindex $largest 1]} {
            set largest [list $at $value]
        }
        if {$smallest eq "" || $value < [lindex $smallest 1]} {
            set smallest [list $at $value]
        }
    }
    set low $lower
    set high $upper
    set estimates {}
    if {$upMargin ne ""} {
        set zero [Shifted $trace $threshold $upper $upMargin]
        if {$zero ne ""} {
            lappend estimates [list [expr {abs($upMargin)}] $zero]
        } elseif {$largest ne "" && $upMargin > [lindex $largest 1]} {
            set high [expr {min($high, $upper - 0.5 * ([lindex $largest 0] - $threshold))}]
        }
    }
    if {$lowMargin ne ""} {
        set zero [Shifted $trace $threshold $lower $lowMargin]
        if {$zero ne ""} {
            lappend estimates [list [expr {abs($lowMargin)}] $zero]
        } elseif {$smallest ne "" && $lowMargin < [lindex $smallest 1]} {
            set low [expr {max($low, $lower - 0.5 * ([lindex $smallest 0] - $threshold))}]
        }
    }
    if {$low >= $high} {
        set low $lower
        set high $upper
    }
    set estimate ""
    if {[llength $estimates]} {
        set estimate [lindex [lsort -real -index 0 $estimates] 0 1]
    }
    return [list $low $high $estimate [llength $estimates]]
}

# Zero of the margin by inverse quadratic interpolation
#
# Fits the separation as a quadratic in the margin through the bracket's ends
# and the nearer of the next probes on either side. The margin bends hard
# near a setup or hold limit, and a straight chord then moves the estimate
# only slowly toward it.
proc ::prodera::search::Inverse {fails passes} {
    set points [list [lindex $fails 0] [lindex $passes 0]]
    set others {}
    foreach side [list $fails $passes] {
        if {[llength $side] > 1 && [lindex $side 1 1] ne ""} {
            lappend others [lindex $side 1]
        }
    }
    if {![llength $others]} {
        return ""
    }
    set low [lindex $fails 0 0]
    set high [lindex $passes 0 0]
    set others [lsort -real -index 0 [lmap point $others {
        list [expr {min(abs([lindex $point 0] - $low), abs([lindex $point 0] - $high))}] $point
    }]]
    lappend points [lindex $others 0 1]
    set ordered [lsort -real -index 0 $points]
    if {!([lindex $ordered 0 1] < [lindex $ordered 1 1] && [lindex $ordered 1 1] < [lindex $ordered 2 1])} {
        return ""
    }
    lassign $points first second third
    lassign $first s1 m1
    lassign $second s2 m2
    lassign $third s3 m3
    if {$m1 == $m2 || $m1 == $m3 || $m2 == $m3} {
        return ""
    }
    return [expr {$s1 * $m2 * $m3 / (($m1 - $m2) * ($m1 - $m3))
        + $s2 * $m1 * $m3 / (($m2 - $m1) * ($m2 - $m3))
        + $s3 * $m1 * $m2 / (($m3 - $m1) * ($m3 - $m2))}]
}

# Search loop shared by the nominal and the sample searches
#
# The search keeps the greatest failing and the least passing probe. Each
# probe is aimed either half a tolerance below the estimated zero of the
# margin, where it should fail, or a tenth of a tolerance above it, where it
# should pass and close the bracket. The passing end is returned, so a value
# never lies on the failing side, and it lies little past the zero because it
# was aimed there.
proc ::prodera::search::Run {evaluate start step tolerance maxsteps slope {known ""} {shape ""} {share ""}} {
    variable aim
    set state [dict create steps 0 trace {}]
    set past [expr {($share eq "" ? $aim : $share) * $tolerance}]

    # Probes of each side, nearest to the limit first: {separation margin}
    set fails {}
    set passes {}
    set stride [expr {double($step)}]
    set reach [expr {8.0 * $step}]
    set widths [list Inf Inf Inf]
    set sides {}
    set narrowing 0
    set last ""
    set previous ""
    set s [expr {double($start)}]
    while 1 {
        if {[llength $known]} {
            set known [lassign $known entry]
            lassign $entry s pass margin
            dict incr state steps
            dict lappend state trace $entry
            if {$margin ne "" && (($pass && $margin < 0) || (!$pass && $margin > 0))} {
                set margin ""
            }
        } else {
            lassign [Probe $evaluate $s state] pass margin
        }
        if {$pass} {
            set passes [lsort -real -increasing -index 0 [linsert $passes 0 [list $s $margin]]]
        } else {
            set fails [lsort -real -decreasing -index 0 [linsert $fails 0 [list $s $margin]]]
        }
        if {$narrowing} {
            lappend sides $pass
        } else {
            set sides {}
        }
        if {[llength $known]} {
            continue
        }

        # Stop on a passing and a failing probe within the tolerance
        set straddle [expr {[llength $fails] && [llength $passes]}]
        if {$straddle} {
            lassign [lindex $fails 0] lower lowMargin
            lassign [lindex $passes 0] upper upMargin
            if {$upper - $lower <= $tolerance} {
                break
            }
        }
        if {[dict get $state steps] >= $maxsteps} {
            if {!$straddle} {
                return -code error -errorcode {PRODERA STRADDLE}  "search: no pass and fail straddle after $maxsteps evaluations from $start, step $step: [Tried $state]"
            }
            return -code error -errorcode {PRODERA SEARCH}  "search: bracket $lower (fail) to $upper (pass) is still wider than $tolerance after $maxsteps evaluations: [Tried $state]"
        }

        # Widen from one side: aim at the estimated zero, else stride out
        if {!$straddle} {
            set narrowing 0
            if {[llength $fails]} {
                set side $fails
                set direction 1.0
            } else {
                set side $passes
                set direction -1.0
            }
            set near [lindex $side 0 0]
            set zero [Extrapolate $side $slope $tolerance $shape]
            if {$zero eq "" || ($zero - $near) * $direction <= 0} {
                set s [expr {$near + $direction * $stride}]
                set stride [expr {2.0 * $stride}]
                continue
            }
            if {$direction > 0 && $zero - $near <= $tolerance - $past} {
                set distance [expr {max($zero + $past - $near, $past)}]
            } else {
                set distance [expr {max(($zero - $tolerance / 2.0 - $near) * $direction, $tolerance / 2.0)}]
            }

            # Let an aimed stride grow at most fourfold, since a secant of two
            # probes on the flat side of a margin points far too far, and at
            # least twofold where the last estimate fell short by more than
            # two tolerances, since such an estimate tends to fall short again
            if {$last ne "" && ($zero - $previous) * $direction > 2.0 * $tolerance} {
                set distance [expr {max($distance, 2.0 * $last)}]
            }
            set distance [expr {min($distance, $reach)}]
            set reach [expr {4.0 * max($distance, $tolerance / 2.0)}]
            set last $distance
            set previous $zero
            set s [expr {$near + $direction * $distance}]
            continue
        }

        # Estimate the zero inside the bracket
        # Away from the limit a similar margin's shape serves better than a
        # chord, and a probe beyond its trace still bounds the zero.
        set width [expr {$upper - $lower}]
        set crawling [expr {$width > 0.5 * [lindex $widths 0]}]
        set widths [list {*}[lrange $widths 1 end] $width]

        # Bisect after two narrowing probes on the same side in a row as
        # well, since aimed probes alternate while the estimates hold
        if {[llength $sides] >= 2 && [lindex $sides end] == [lindex $sides end-1]} {
            set crawling 1
        }
        set narrowing 1
        set low $lower
        set high $upper
        set shaped ""
        set covered 0
        if {$shape ne ""} {
            lassign [Bounds {*}$shape $lower $lowMargin $upper $upMargin] low high shaped covered
        }

        # Trust the draw's own margins wherever both ends have one
        set both [expr {$lowMargin ne "" && $upMargin ne "" && $upMargin > $lowMargin}]
        set zero ""
        if {$both} {
            set zero [Inverse $fails $passes]
            if {$zero eq "" || $zero <= $lower || $zero >= $upper} {
                set zero [expr {$lower - $lowMargin * $width / ($upMargin - $lowMargin)}]
            }
        } elseif {$shaped ne ""} {
            set zero $shaped
        } elseif {$upMargin ne ""} {
            set zero [Extrapolate $passes $slope $tolerance]
        } elseif {$lowMargin ne ""} {
            set zero [Extrapolate $fails $slope $tolerance]
        }
        if {$zero ne "" && ($zero <= $low || $zero >= $high)} {
            set zero ""
        }

        # Aim the next probe, or bisect
        # An estimate from the passing side alone may lie deep in a failing
        # region without margins, so it does not creep up from that end.
        if {$zero eq "" || $crawling} {
            set s [expr {($low + $high) / 2.0}]
        } elseif {$lowMargin eq ""} {
            set s [expr {max($zero - $tolerance / 2.0, $low + ($high - $low) / 4.0)}]
        } elseif {$upper - $zero > 2.0 * $past && $zero - $lower <= $tolerance - $past} {
            set s [expr {$zero + $past}]
        } else {
            set s [expr {$zero - $tolerance / 2.0}]
        }
        set inside [expr {min($tolerance, $width) / 8.0}]
        set s [expr {min(max($s, $lower + $inside), $upper - $inside)}]
    }
    return [dict create value $upper lower $lower upper $upper \
        steps [dict get $state steps] trace [dict get $state trace]]
}

package provide prodera::search 0.1

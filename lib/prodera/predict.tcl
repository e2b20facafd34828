# Threshold prediction of Monte Carlo draws

namespace eval ::prodera::predict {
    # Fewest calibration draws a fit takes
    variable least 6
}

# Whether a value is a finite number
proc ::prodera::predict::Finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Fit of a draw's threshold shift to the crossings of its reference run
#
# draws is a list of {shift crossings}, shift the draw's threshold less the
# nominal one (ns) and crossings a dict of crossing times (ns) as
# ::prodera::measure::reference_run gives them. Every model with one
# crossing, and with one crossing after the data edge (d.*) and one after
# the clock edge (c.*), is fitted by least squares, and the model whose
# leave-one-out residual is least is kept; the mean shift alone is a model
# too. Returns a dict: keys (the crossings used), coefficients (intercept
# first), residual (root mean square of the leave-one-out residuals, ns),
# draws, and mean (the mean shift, for a draw that lacks a crossing).
proc ::prodera::predict::fit {draws} {
    variable least
    if {[llength $draws] < $least} {
        return -code error -errorcode {PRODERA PREDICT} "predict: $least calibration draws at least, got [llength $draws]"
    }
    set shifts {}
    foreach draw $draws {
        if {[catch {llength $draw} size] || $size != 2 || ![Finite [lindex $draw 0]]
            || [catch {dict size [lindex $draw 1]}]} {
            return -code error -errorcode {PRODERA PREDICT} "predict: garbled calibration draw \"$draw\""
        }
        lappend shifts [lindex $draw 0]
    }

    # Keep the crossings that every draw has and that vary
    set keys {}
    foreach key [lsort [dict keys [lindex $draws 0 1]]] {
        set values {}
        foreach draw $draws {
            set crossings [lindex $draw 1]
            if {![dict exists $crossings $key] || ![Finite [dict get $crossings $key]]} {
                set values {}
                break
            }
            lappend values [dict get $crossings $key]
        }
        if {[llength $values] && [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] > 1e-9} {
            lappend keys $key
        }
    }

    # Try every model and keep the least leave-one-out residual
    set models [list {}]
    foreach key $keys {
        lappend models [list $key]
    }
    foreach data [lsearch -all -inline $keys d.*] {
        foreach clock [lsearch -all -inline $keys c.*] {
            lappend models [list $data $clock]
        }
    }
    set best ""
    foreach model $models {
        set rows [lmap draw $draws {
            concat 1.0 [lmap key $model {dict get [lindex $draw 1] $key}]
        }]
        if {[catch {Solve $rows $shifts} found]} {
            continue
        }
        lassign $found coefficients residual
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create keys $model coefficients $coefficients residual $residual draws [llength $draws]]
        }
    }
    dict set best mean [expr {[tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
    return $best
}

# Least-squares coefficients and leave-one-out residual of one model
#
# rows holds the regressors of each draw, a leading 1 for the intercept.
# A singular or nearly singular model is refused.
proc ::prodera::predict::Solve {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] <= $size} {
        return -code error -errorcode {PRODERA PREDICT} "predict: too few draws for $size coefficients"
    }

    # Form the normal equations
    set normal {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend right $sum
    }
    set inverse [Invert $normal]

    # Take the coefficients and each draw's leverage
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        set sum 0.0
        for {set j 0} {$j < $size} {incr j} {
            set sum [expr {$sum + [lindex $inverse $i $j] * [lindex $right $j]}]
        }
        lappend coefficients $sum
    }
    set squares 0.0
    foreach row $rows target $targets {
        set fitted 0.0
        set leverage 0.0
        for {set i 0} {$i < $size} {incr i} {
            set fitted [expr {$fitted + [lindex $coefficients $i] * [lindex $row $i]}]
            for {set j 0} {$j < $size} {incr j} {
                set leverage [expr {$leverage + [lindex $row $i] * [lindex $inverse $i $j] * [lindex $row $j]}]
            }
        }
        if {$leverage >= 1.0 - 1e-9} {
            return -code error -errorcode {PRODERA PREDICT} "predict: a draw sets its own fit"
        }
        set squares [expr {$squares + (($target - $fitted) / (1.0 - $leverage)) ** 2}]
    }
    return [list $coefficients [expr {sqrt($squares / [llength $rows])}]]
}

# Inverse of a small symmetric matrix by Gauss-Jordan elimination
proc ::prodera::predict::Invert {matrix} {
    set size [llength $matrix]
    set scale 0.0
    foreach line $matrix {
        foreach value $line {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set unit [lrepeat $size 0.0]
        lset unit $i 1.0
        lappend rows [concat [lindex $matrix $i] $unit]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            return -code error -errorcode {PRODERA PREDICT} "predict: singular normal equations"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set divisor [lindex $rows $column $column]
        lset rows $column [lmap value [lindex $rows $column] {expr {$value / $divisor}}]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $rows $i $column]
            lset rows $i [lmap value [lindex $rows $i] pivotValue [lindex $rows $column] {
                expr {$value - $factor * $pivotValue}
            }]
        }
    }
    return [lmap row $rows {lrange $row $size end}]
}

# Predicted threshold shift of a draw from its crossings (ns)
#
# A draw that lacks a crossing of the model gets the fit's intercept-only
# prediction, the mean shift, which the fit keeps as mean.
proc ::prodera::predict::shift {model crossings} {
    if {[catch {dict get $model keys} keys] || [catch {dict get $model coefficients} coefficients]
        || [llength $coefficients] != [llength $keys] + 1} {
        return -code error -errorcode {PRODERA PREDICT} "predict: garbled model \"$model\""
    }
    foreach value $coefficients {
        if {![Finite $value]} {
            return -code error -errorcode {PRODERA PREDICT} "predict: garbled model \"$model\""
        }
    }
    set value [lindex $coefficients 0]
    foreach key $keys coefficient [lrange $coefficients 1 end] {
        if {![dict exists $crossings $key] || ![Finite [dict get $crossings $key]]} {
            if {![dict exists $model mean]} {
                return -code error -errorcode {PRODERA PREDICT} "predict: the draw has no crossing $key and the model no mean"
            }
            return [dict get $model mean]
        }
        set value [expr {$value + $coefficient * [dict get $crossings $key]}]
    }
    return $value
}

package provide prodera::predict 0.1

# Weighted fits of sample variance

package require prodera::stats

namespace eval ::prodera::fit {
    # Reweighting passes with the fitted variances
    variable iterations 4
}

# Check a number
proc ::prodera::fit::Number {value what} {
    if {![::prodera::stats::finite $value]} {
        return -code error -errorcode {PRODERA INPUT} "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# Design row of a fit form at a point
#
# The constraint form is the full quadratic too. Its sigma grows nearly in
# proportion to each transition, so the variance needs the linear terms, and
# a threshold shift in devices that clock and data paths share needs the
# cross term. Both forms are kept by name for the reports.
proc ::prodera::fit::Row {form x y} {
    switch -- $form {
        delay {
            return [list 1.0 $x $y [expr {$x * $x}] [expr {$x * $y}] [expr {$y * $y}]]
        }
        constraint {
            return [list 1.0 $x $y [expr {$x * $x}] [expr {$x * $y}] [expr {$y * $y}]]
        }
    }
    return -code error -errorcode {PRODERA INPUT}  "unknown fit form \"$form\" (expected delay or constraint)"
}

# Dot product
proc ::prodera::fit::Dot {a b} {
    set sum 0.0
    foreach u $a v $b {
        set sum [expr {$sum + $u * $v}]
    }
    return $sum
}

# Quadratic form of a matrix and a row
proc ::prodera::fit::Quadratic {matrix row} {
    set sum 0.0
    foreach line $matrix u $row {
        set sum [expr {$sum + $u * [Dot $line $row]}]
    }
    return $sum
}

# Weighted least squares
proc ::prodera::fit::wls {design y weights} {
    set count [llength $design]
    set width [llength [lindex $design 0]]
    if {$width < 1} {
        return -code error -errorcode {PRODERA INPUT} "wls: design has no columns"
    }
    if {[llength $y] != $count || [llength $weights] != $count} {
        return -code error -errorcode {PRODERA INPUT}  "wls: design has $count rows but y has [llength $y] and weights [llength $weights]"
    }
    if {$count < $width} {
        return -code error -errorcode {PRODERA SINGULAR}  "wls: $count rows cannot fix $width coefficients"
    }

    # Check the inputs
    set rows {}
    set values {}
    set wts {}
    for {set i 0} {$i < $count} {incr i} {
        set row [lindex $design $i]
        if {[llength $row] != $width} {
            return -code error -errorcode {PRODERA INPUT}  "wls: design row $i has [llength $row] entries, expected $width"
        }
        set numbers {}
        foreach entry $row {
            lappend numbers [Number $entry "wls: design row $i entry"]
        }
        lappend rows $numbers
        lappend values [Number [lindex $y $i] "wls: y $i"]
        set weight [Number [lindex $weights $i] "wls: weight $i"]
        if {$weight <= 0.0} {
            return -code error -errorcode {PRODERA INPUT} "wls: weight $i is not positive: $weight"
        }
        lappend wts $weight
    }

    # Find the scales
    set scales [lrepeat $width 0.0]
    foreach row $rows {
        set j 0
        foreach entry $row {
            if {abs($entry) > [lindex $scales $j]} {
                lset scales $j [expr {abs($entry)}]
            }
            incr j
        }
    }
    for {set j 0} {$j < $width} {incr j} {
        if {[lindex $scales $j] == 0.0} {
            return -code error -errorcode {PRODERA SINGULAR} "wls: design column $j is all zero"
        }
    }
    set top [tcl::mathfunc::max {*}$wts]

    # Build the scaled columns
    set columns {}
    for {set j 0} {$j < $width} {incr j} {
        set scale [lindex $scales $j]
        set column {}
        foreach row $rows weight $wts {
            lappend column [expr {sqrt($weight / $top) * [lindex $row $j] / $scale}]
        }
        lappend columns $column
    }
    set scaled $columns
    set right {}
    foreach value $values weight $wts {
        lappend right [expr {sqrt($weight / $top) * $value}]
    }
    set norms [lmap column $columns {expr {sqrt([Dot $column $column])}}]

    # Triangularise by Householder reflections
    for {set k 0} {$k < $width} {incr k} {
        set x [lrange [lindex $columns $k] $k end]
        set length [expr {sqrt([Dot $x $x])}]
        if {$length <= 1e-10 * [lindex $norms $k]} {
            return -code error -errorcode {PRODERA SINGULAR}  "wls: design column $k is dependent on the columns before it"
        }
        set alpha [expr {[lindex $x 0] > 0 ? -$length : $length}]
        set v [lreplace $x 0 0 [expr {[lindex $x 0] - $alpha}]]
        set size [Dot $v $v]
        for {set j $k} {$j < $width} {incr j} {
            set column [lindex $columns $j]
            set part [lrange $column $k end]
            set factor [expr {2.0 * [Dot $v $part] / $size}]
            set part [lmap a $part b $v {expr {$a - $factor * $b}}]
            lset columns $j [lreplace $column $k end {*}$part]
        }
        set part [lrange $right $k end]
        set factor [expr {2.0 * [Dot $v $part] / $size}]
        set part [lmap a $part b $v {expr {$a - $factor * $b}}]
        set right [lreplace $right $k end {*}$part]
    }

    # Invert R column by column
    set inverse {}
    for {set i 0} {$i < $width} {incr i} {
        lappend inverse [lrepeat $width 0.0]
    }
    for {set j 0} {$j < $width} {incr j} {
        for {set i $j} {$i >= 0} {incr i -1} {
            set sum [expr {$i == $j ? 1.0 : 0.0}]
            for {set k [expr {$i + 1}]} {$k <= $j} {incr k} {
                set sum [expr {$sum - [lindex $columns $k $i] * [lindex $inverse $k $j]}]
            }
            lset inverse $i $j [expr {$sum / [lindex $columns $i $i]}]
        }
    }

    # Solve for the scaled coefficients
    set solution {}
    for {set i 0} {$i < $width} {incr i} {
        set sum 0.0
        for {set k $i} {$k < $width} {incr k} {
            set sum [expr {$sum + [lindex $inverse $i $k] * [lindex $right $k]}]
        }
        lappend solution $sum
    }

    # Scale back to caller units
    set coefficients [lmap value $solution scale $scales {expr {$value / $scale}}]
    set covariance {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            for {set k [expr {max($i, $j)}]} {$k < $width} {incr k} {
                set sum [expr {$sum + [lindex $inverse $i $k] * [lindex $inverse $j $k]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j] * $top)}]
        }
        lappend covariance $line
    }

    # Take leverage from the scaled rows as |R^-T a_i|^2
    set leverage {}
    set fitted {}
    for {set i 0} {$i < $count} {incr i} {
        set row [lmap column $scaled {lindex $column $i}]
        set sum 0.0
        for {set k 0} {$k < $width} {incr k} {
            set u 0.0
            for {set j 0} {$j <= $k} {incr j} {
                set u [expr {$u + [lindex $inverse $j $k] * [lindex $row $j]}]
            }
            set sum [expr {$sum + $u * $u}]
        }
        lappend leverage $sum
        lappend fitted [Dot [lindex $rows $i] $coefficients]
    }
    return [dict create coefficients $coefficients covariance $covariance  leverage $leverage fitted $fitted]
}

# Check fit points
proc ::prodera::fit::Points {points keys what} {
    set checked {}
    set i 0
    foreach point $points {
        if {[catch {dict size $point}]} {
            return -code error -errorcode {PRODERA INPUT} "$what: point $i is not a dict: \"$point\""
        }
        foreach key $keys {
            if {![dict exists $point $key]} {
                return -code error -errorcode {PRODERA INPUT} "$what: point $i has no \"$key\""
            }
            dict set point $key [Number [dict get $point $key] "$what: point $i $key"]
        }
        set samples [dict get $point samples]
        if {$samples != round($samples) || $samples < 2} {
            return -code error -errorcode {PRODERA INPUT}  "$what: point $i samples must be an integer of at least 2, got $samples"
        }
        dict set point samples [expr {int($samples)}]
        lappend checked $point
        incr i
    }
    return $checked
}

# Describe a point for messages
proc ::prodera::fit::Where {i point} {
    return "point $i (x [dict get $point x], y [dict get $point y])"
}

# Refuse a non-positive fitted variance
proc ::prodera::fit::Positive {form points fitted what} {
    set i 0
    foreach point $points value $fitted {
        if {$value <= 0.0} {
            return -code error -errorcode {PRODERA FIT}  "$what ($form): fitted variance $value at [Where $i $point] is not positive"
        }
        incr i
    }
}

# Variance fit with chi-square acceptance
proc ::prodera::fit::variance {form points F} {
    variable iterations
    set parameters [llength [Row $form 1.0 1.0]]
    set points [Points $points {x y variance samples} "variance fit ($form)"]
    set count [llength $points]
    if {$count < $parameters + 1} {
        return -code error -errorcode {PRODERA INPUT}  "variance fit ($form): $count points, at least [expr {$parameters + 1}] needed for $parameters parameters"
    }
    if {![string is integer -strict $F] || $F < 1} {
        return -code error -errorcode {PRODERA INPUT}  "variance fit ($form): fit count F must be a positive integer, got \"$F\""
    }

    # Start from the sample variances
    set design {}
    set observed {}
    set weights {}
    set i 0
    foreach point $points {
        set s2 [dict get $point variance]
        if {$s2 <= 0.0} {
            return -code error -errorcode {PRODERA INPUT}  "variance fit ($form): sample variance $s2 at [Where $i $point] is not positive"
        }
        lappend design [Row $form [dict get $point x] [dict get $point y]]
        lappend observed $s2
        lappend weights [expr {([dict get $point samples] - 1) / (2.0 * $s2 * $s2)}]
        incr i
    }
    set result [wls $design $observed $weights]

    # Reweight with the fitted variances
    for {set pass 1} {$pass <= $iterations} {incr pass} {
        set fitted [dict get $result fitted]
        Positive $form $points $fitted "variance fit before pass $pass"
        set weights [lmap point $points value $fitted {
            expr {([dict get $point samples] - 1) / (2.0 * $value * $value)}
        }]
        set result [wls $design $observed $weights]
    }
    set fitted [dict get $result fitted]
    Positive $form $points $fitted "variance fit"

    # Sum the standardised residuals
    set chi2 0.0
    set annotated {}
    foreach point $points value $fitted leverage [dict get $result leverage] {
        set spread [expr {$value * sqrt(2.0 / ([dict get $point samples] - 1))}]
        set residual [expr {([dict get $point variance] - $value) / $spread}]
        set chi2 [expr {$chi2 + $residual * $residual}]
        lappend annotated [dict merge $point  [dict create fitted $value leverage $leverage residual $residual]]
    }
    set dof [expr {$count - $parameters}]
    set limit [::prodera::stats::chi2_quantile [expr {1.0 - 0.001 / $F}] $dof]
    return [dict create form $form  coefficients [dict get $result coefficients]  covariance [dict get $result covariance]  chi2 $chi2 limit $limit dof $dof accepted [expr {$chi2 < $limit}]  points $annotated]
}

# Fitted value at a point
proc ::prodera::fit::Value {fit x y what} {
    foreach key {form coefficients} {
        if {![dict exists $fit $key]} {
            return -code error -errorcode {PRODERA INPUT} "$what: fit has no \"$key\""
        }
    }
    set x [Number $x "$what: x"]
    set y [Number $y "$what: y"]
    return [Dot [Row [dict get $fit form] $x $y] [dict get $fit coefficients]]
}

# Fitted variance at a point
proc ::prodera::fit::evaluate {fit x y} {
    set value [Value $fit $x $y evaluate]
    if {$value <= 0.0} {
        return -code error -errorcode {PRODERA FIT}  "evaluate ([dict get $fit form]): fitted variance $value at x $x, y $y is not positive"
    }
    return $value
}

# Fitted sigma at a point
proc ::prodera::fit::sigma {fit x y} {
    return [expr {sqrt([evaluate $fit $x $y])}]
}

# Standard error of the fitted sigma
proc ::prodera::fit::sigma_se {fit x y} {
    set deviation [sigma $fit $x $y]
    if {![dict exists $fit covariance]} {
        return -code error -errorcode {PRODERA INPUT} "sigma_se: fit has no \"covariance\""
    }
    set row [Row [dict get $fit form] [expr {double($x)}] [expr {double($y)}]]
    set spread [Quadratic [dict get $fit covariance] $row]
    if {$spread < 0.0} {
        return -code error -errorcode {PRODERA FIT}  "sigma_se ([dict get $fit form]): negative variance of the fit $spread at x $x, y $y"
    }
    return [expr {sqrt($spread) / (2.0 * $deviation)}]
}

# Fit of the Monte Carlo mean shift
proc ::prodera::fit::mean_shift {form points} {
    set parameters [llength [Row $form 1.0 1.0]]
    set points [Points $points {x y shift variance samples} "mean shift fit ($form)"]
    set count [llength $points]
    if {$count < $parameters + 1} {
        return -code error -errorcode {PRODERA INPUT}  "mean shift fit ($form): $count points, at least [expr {$parameters + 1}] needed for $parameters parameters"
    }

    # Weight by the inverse variance of a sample mean
    set design {}
    set observed {}
    set weights {}
    set i 0
    foreach point $points {
        set s2 [dict get $point variance]
        if {$s2 <= 0.0} {
            return -code error -errorcode {PRODERA INPUT}  "mean shift fit ($form): sample variance $s2 at [Where $i $point] is not positive"
        }
        lappend design [Row $form [dict get $point x] [dict get $point y]]
        lappend observed [dict get $point shift]
        lappend weights [expr {[dict get $point samples] / $s2}]
        incr i
    }
    set result [wls $design $observed $weights]

    # Annotate the points
    set chi2 0.0
    set annotated {}
    foreach point $points value [dict get $result fitted]  leverage [dict get $result leverage] weight $weights {
        set residual [expr {([dict get $point shift] - $value) * sqrt($weight)}]
        set chi2 [expr {$chi2 + $residual * $residual}]
        lappend annotated [dict merge $point  [dict create fitted $value leverage $leverage residual $residual]]
    }
    return [dict create form $form  coefficients [dict get $result coefficients]  covariance [dict get $result covariance]  chi2 $chi2 dof [expr {$count - $parameters}] points $annotated]
}

# Fitted mean shift at a point
proc ::prodera::fit::shift {fit x y} {
    return [Value $fit $x $y shift]
}

package provide prodera::fit 0.1

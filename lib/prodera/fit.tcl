# Weighted fits of sample variance

package require prodera::stats
package require prodera::table

namespace eval ::prodera::fit {
    # Reweighting passes with the fitted variances
    variable iterations 4

    # Forms whose rows read the nominal table of the fitted quantity
    variable surfaced {slope relative logvariance relative-linear}

    # A point's sample kurtosis departs from 3 when it lies further from it
    # than this many of its normal-theory standard errors, sqrt(24/n)
    variable departure 2.0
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
# cross term. Both forms are kept by name for the reports. The squares form,
# a + b x^2 + c y^2, is the constraint form with fewer terms that the reports
# print beside it: clock and data ramps that move the threshold apart.
#
# The other forms are those of transition tables and read the nominal table
# of the quantity, its surface (see surface): T its value, T1 and T2 its
# slopes along the input transition x and the load y.
#   slope            T2^2 (a + b y + c y^2) + d (x T1)^2: the drive's mismatch
#                    moves the part of T that the load sets, in proportion to
#                    the load and the cell's own capacitance, and the gain's
#                    mismatch moves the part that the input ramp sets, in
#                    proportion to the ramp
#   relative         T^2 times the full quadratic in ln x and ln y
#   logvariance      the full quadratic in ln x and ln y
#   relative-linear  T^2 times the full quadratic in x and y
proc ::prodera::fit::Row {form x y {surface {}}} {
    variable surfaced
    switch -- $form {
        delay - constraint {
            return [list 1.0 $x $y [expr {$x * $x}] [expr {$x * $y}] [expr {$y * $y}]]
        }
        squares {
            return [list 1.0 [expr {$x * $x}] [expr {$y * $y}]]
        }
    }
    if {$form ni $surfaced} {
        return -code error -errorcode {PRODERA INPUT} \
            "unknown fit form \"$form\" (expected delay, constraint, squares or [join $surfaced {, }])"
    }
    if {![llength $surface]} {
        return -code error -errorcode {PRODERA INPUT} "fit form $form needs the nominal table of its quantity"
    }
    if {$form ne "slope" && ($x <= 0.0 || $y <= 0.0)} {
        return -code error -errorcode {PRODERA INPUT} "fit form $form needs positive x and y, got $x, $y"
    }
    # Interpolate without checking the tables again, which surface did once
    set index1 [dict get $surface index1]
    set index2 [dict get $surface index2]
    set value [::prodera::table::Bilinear $index1 $index2 [dict get $surface values] $x $y]
    set square [expr {$value * $value}]
    switch -- $form {
        slope {
            set along [::prodera::table::Bilinear $index1 $index2 [dict get $surface slope1] $x $y]
            set across [::prodera::table::Bilinear $index1 $index2 [dict get $surface slope2] $x $y]
            set load [expr {$across * $across}]
            return [list $load [expr {$load * $y}] [expr {$load * $y * $y}] [expr {($x * $along) ** 2}]]
        }
        relative {
            return [lmap term [Row delay [expr {log($x)}] [expr {log($y)}]] {expr {$square * $term}}]
        }
        logvariance {
            return [Row delay [expr {log($x)}] [expr {log($y)}]]
        }
        relative-linear {
            return [lmap term [Row delay $x $y] {expr {$square * $term}}]
        }
    }
}

# Nominal table of a quantity with its slopes along either axis
#
# Each slope at an index point is that of the parabola through the point and
# its two neighbours (the first or last three at an end). Returns a dict:
# index1, index2, values, slope1 and slope2, the last two on the same index.
proc ::prodera::fit::surface {index1 index2 values} {
    set index1 [::prodera::table::Index $index1 "surface index1"]
    set index2 [::prodera::table::Index $index2 "surface index2"]
    if {[llength $index1] < 3 || [llength $index2] < 3} {
        return -code error -errorcode {PRODERA INPUT} \
            "surface: slopes need at least 3 index entries on each axis, got [llength $index1] by [llength $index2]"
    }
    set values [::prodera::table::Values $values [llength $index1] [llength $index2] "surface values"]
    set slope1 {}
    set slope2 {}
    set columns {}
    for {set j 0} {$j < [llength $index2]} {incr j} {
        lappend columns [lmap row $values {lindex $row $j}]
    }
    for {set i 0} {$i < [llength $index1]} {incr i} {
        set line1 {}
        set line2 {}
        for {set j 0} {$j < [llength $index2]} {incr j} {
            lappend line1 [Parabola $index1 [lindex $columns $j] $i]
            lappend line2 [Parabola $index2 [lindex $values $i] $j]
        }
        lappend slope1 $line1
        lappend slope2 $line2
    }
    return [dict create index1 $index1 index2 $index2 values $values slope1 $slope1 slope2 $slope2]
}

# Slope at index entry i of the parabola through it and its neighbours
proc ::prodera::fit::Parabola {index values i} {
    set last [expr {[llength $index] - 1}]
    set centre [expr {$i == 0 ? 1 : ($i == $last ? $last - 1 : $i)}]
    lassign [lrange $index [expr {$centre - 1}] [expr {$centre + 1}]] a b c
    lassign [lrange $values [expr {$centre - 1}] [expr {$centre + 1}]] fa fb fc
    set x [lindex $index $i]
    return [expr {$fa * (2.0 * $x - $b - $c) / (($a - $b) * ($a - $c))
        + $fb * (2.0 * $x - $a - $c) / (($b - $a) * ($b - $c))
        + $fc * (2.0 * $x - $a - $b) / (($c - $a) * ($c - $b))}]
}

# Standard deviation of a sample variance at a point, for an expected variance
#
# Normal theory gives value * sqrt(2 / (n - 1)). Where the point's sample
# kurtosis k departs from 3 by more than departure times its normal-theory
# standard error sqrt(24 / n), the fourth moment enters:
# value * sqrt(2 / (n - 1) + (k - 3) / n).
proc ::prodera::fit::Spread {value point} {
    variable departure
    set samples [dict get $point samples]
    set share [expr {2.0 / ($samples - 1)}]
    if {[dict exists $point kurtosis]} {
        set kurtosis [dict get $point kurtosis]
        if {abs($kurtosis - 3.0) > $departure * sqrt(24.0 / $samples)} {
            set share [expr {$share + ($kurtosis - 3.0) / $samples}]
        }
    }
    return [expr {$value * sqrt($share)}]
}

# Standard error of a sample sigma of n samples at a kurtosis, by Spread:
# the spread of the sample variance over twice the sigma
proc ::prodera::fit::sigma_error {sigma samples kurtosis} {
    set sigma [Number $sigma "sigma_error: sigma"]
    if {$sigma <= 0.0} {
        return -code error -errorcode {PRODERA INPUT} "sigma_error: sigma $sigma is not positive"
    }
    set point [lindex [Points [list [dict create x 0 y 0 samples $samples kurtosis $kurtosis]] {x y samples} sigma_error] 0]
    return [expr {[Spread [expr {$sigma * $sigma}] $point] / (2.0 * $sigma)}]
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
        if {[dict exists $point kurtosis]} {
            set kurtosis [Number [dict get $point kurtosis] "$what: point $i kurtosis"]
            if {$kurtosis < 1.0 - 1e-9} {
                return -code error -errorcode {PRODERA INPUT} "$what: point $i kurtosis $kurtosis is below 1, which no sample has"
            }
            dict set point kurtosis $kurtosis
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
#
# Points are dicts of x, y, variance, samples and, where known, kurtosis;
# surface is the nominal table of the quantity for the forms that read it.
# Each point is weighted by the inverse variance of its sample variance
# (Spread), first at the sample variance and then at the fitted one.
proc ::prodera::fit::variance {form points F {surface {}}} {
    variable iterations
    set parameters [llength [Row $form 1.0 1.0 $surface]]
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
        lappend design [Row $form [dict get $point x] [dict get $point y] $surface]
        lappend observed $s2
        lappend weights [expr {[Spread $s2 $point] ** -2}]
        incr i
    }
    set result [wls $design $observed $weights]

    # Reweight with the fitted variances
    for {set pass 1} {$pass <= $iterations} {incr pass} {
        set fitted [dict get $result fitted]
        Positive $form $points $fitted "variance fit before pass $pass"
        set weights [lmap point $points value $fitted {expr {[Spread $value $point] ** -2}}]
        set result [wls $design $observed $weights]
    }
    set fitted [dict get $result fitted]
    Positive $form $points $fitted "variance fit"

    # Sum the standardised residuals
    set chi2 0.0
    set annotated {}
    foreach point $points value $fitted leverage [dict get $result leverage] {
        set residual [expr {([dict get $point variance] - $value) / [Spread $value $point]}]
        set chi2 [expr {$chi2 + $residual * $residual}]
        lappend annotated [dict merge $point  [dict create fitted $value leverage $leverage residual $residual]]
    }
    set dof [expr {$count - $parameters}]
    set limit [::prodera::stats::chi2_quantile [expr {1.0 - 0.001 / $F}] $dof]
    set fit [dict create form $form  coefficients [dict get $result coefficients]  covariance [dict get $result covariance]  chi2 $chi2 limit $limit dof $dof accepted [expr {$chi2 < $limit}]  points $annotated]
    if {[llength $surface]} {
        dict set fit surface $surface
    }
    return $fit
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
    return [Dot [Row [dict get $fit form] $x $y [Surface $fit]] [dict get $fit coefficients]]
}

# Nominal surface that a fit holds, or the empty list
proc ::prodera::fit::Surface {fit} {
    return [expr {[dict exists $fit surface] ? [dict get $fit surface] : {}}]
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
    set row [Row [dict get $fit form] [expr {double($x)}] [expr {double($y)}] [Surface $fit]]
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

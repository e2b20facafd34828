# Variance fit tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::stats
package require prodera::fit

# Catch an expected error
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Compare within a relative tolerance
proc close_to {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Read a case file
proc case_rows {name} {
    set channel [open [file join $::prodera_tests cases $name] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

# Read variance case points
proc case_points {name} {
    lmap row [case_rows $name] {
        lassign $row x y variance samples
        dict create x $x y $y variance $variance samples $samples
    }
}

# Recompute chi-square from residuals
proc chi2_of {fit} {
    set sum 0.0
    foreach point [dict get $fit points] {
        set fitted [dict get $point fitted]
        set spread [expr {$fitted * sqrt(2.0 / ([dict get $point samples] - 1))}]
        set sum [expr {$sum + (([dict get $point variance] - $fitted) / $spread) ** 2}]
    }
    return $sum
}

# Invert by Gauss-Jordan elimination
proc invert {matrix} {
    set size [llength $matrix]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set unit [lrepeat $size 0.0]
        lset unit $i 1.0
        lappend rows [concat [lindex $matrix $i] $unit]
    }
    for {set k 0} {$k < $size} {incr k} {

        # Pick the largest pivot
        set best $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $best $k])} {
                set best $i
            }
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $best]
        lset rows $best $swap

        # Clear the column
        set pivot [lindex $rows $k $k]
        lset rows $k [lmap entry [lindex $rows $k] {expr {$entry / $pivot}}]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [lindex $rows $i $k]
            lset rows $i [lmap entry [lindex $rows $i] top [lindex $rows $k] {
                expr {$entry - $factor * $top}
            }]
        }
    }
    lmap row $rows {lrange $row $size end}
}

# List the delay form terms
proc delay_terms {x y} {
    list 1.0 $x $y [expr {$x * $x}] [expr {$x * $y}] [expr {$y * $y}]
}

# Evaluate a delay form polynomial
proc polynomial {coefficients x y} {
    set sum 0.0
    foreach coefficient $coefficients term [delay_terms $x $y] {
        set sum [expr {$sum + $coefficient * $term}]
    }
    return $sum
}

# Take the kit grid
set grid [lmap row [case_rows inv_1_fall_delay.txt] {lrange $row 0 1}]

# Test the inv_1 fall case
puts "fit: inv_1 fall delay case"

test fit-case-1 {case grid is the nominal delay grid} -body {
    expr {[lmap point [case_points variance_inv_1_fall.txt] {
        list [dict get $point x] [dict get $point y]
    }] eq $grid}
} -result 1

test fit-case-2 {kit-shaped surface is accepted} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall.txt] 8]
    list [dict get $fit form] [dict get $fit dof] [dict get $fit accepted] \
        [expr {[dict get $fit chi2] < [dict get $fit limit]}]
} -result {delay 19 1 1}

test fit-case-3 {limit is the 0.1 % level shared over eight fits} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall.txt] 8]
    close_to [dict get $fit limit] [::prodera::stats::chi2_quantile [expr {1.0 - 0.001 / 8}] 19] 1e-12
} -result 1

test fit-case-4 {chi-square is the sum of the squared residuals} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall.txt] 8]
    close_to [dict get $fit chi2] [chi2_of $fit] 1e-9
} -result 1

test fit-case-5 {fitted sigma stays near 3 % of the delay} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall.txt] 8]
    set far {}
    foreach row [case_rows inv_1_fall_delay.txt] {
        lassign $row x y delay
        set ratio [expr {[::prodera::fit::sigma $fit $x $y] / (0.03 * $delay)}]
        if {$ratio < 0.8 || $ratio > 1.2} {
            lappend far [list $x $y $ratio]
        }
    }
    set far
} -result {}

# Test the acceptance limit
puts "fit: acceptance limit"

test fit-limit-1 {chi-square 1 % over the limit is rejected} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall_over.txt] 8]
    set ratio [expr {[dict get $fit chi2] / [dict get $fit limit]}]
    list [dict get $fit accepted] [expr {$ratio > 1.005 && $ratio < 1.015}]
} -result {0 1}

test fit-limit-2 {chi-square 1 % under the limit is accepted} -body {
    set fit [::prodera::fit::variance delay [case_points variance_inv_1_fall_under.txt] 8]
    set ratio [expr {[dict get $fit chi2] / [dict get $fit limit]}]
    list [dict get $fit accepted] [expr {$ratio > 0.985 && $ratio < 0.995}]
} -result {1 1}

test fit-limit-3 {one fit instead of eight lowers the limit} -body {
    set eight [::prodera::fit::variance delay [case_points variance_inv_1_fall_under.txt] 8]
    set one [::prodera::fit::variance delay [case_points variance_inv_1_fall_under.txt] 1]
    list [close_to [dict get $one limit] [::prodera::stats::chi2_quantile 0.999 19] 1e-12] \
        [expr {[dict get $one limit] < [dict get $eight limit]}]
} -result {1 1}

# Test bad points
puts "fit: bad points"

test fit-input-1 {zero variance} -body {
    set points [case_points variance_inv_1_fall.txt]
    lset points 7 [dict replace [lindex $points 7] variance 0.0]
    lindex [failure {::prodera::fit::variance delay $points 8}] 0
} -result {PRODERA INPUT}

test fit-input-2 {missing samples} -body {
    set points [case_points variance_inv_1_fall.txt]
    lset points 3 [dict remove [lindex $points 3] samples]
    lindex [failure {::prodera::fit::variance delay $points 8}] 0
} -result {PRODERA INPUT}

test fit-input-3 {missing variance} -body {
    set points [case_points variance_inv_1_fall.txt]
    lset points 0 [dict remove [lindex $points 0] variance]
    lindex [failure {::prodera::fit::variance delay $points 8}] 0
} -result {PRODERA INPUT}

test fit-input-4 {non-numeric variance} -body {
    set points [case_points variance_inv_1_fall.txt]
    lset points 12 [dict replace [lindex $points 12] variance 2.5e-4ns]
    lindex [failure {::prodera::fit::variance delay $points 8}] 0
} -result {PRODERA INPUT}

test fit-input-5 {negative variance} -body {
    set points [case_points variance_inv_1_fall.txt]
    lset points 20 [dict replace [lindex $points 20] variance -1e-5]
    lindex [failure {::prodera::fit::variance delay $points 8}] 0
} -result {PRODERA INPUT}

test fit-input-6 {form the package does not know} -body {
    lindex [failure {::prodera::fit::variance bilinear [case_points variance_inv_1_fall.txt] 8}] 0
} -result {PRODERA INPUT}

# Test constraint form and solver
puts "fit: constraint form and least squares"

test fit-constraint-1 {synthetic setup surface is accepted} -body {
    set fit [::prodera::fit::variance constraint [case_points variance_setup_3x3.txt] 8]
    list [dict get $fit form] [dict get $fit dof] [llength [dict get $fit coefficients]] \
        [dict get $fit accepted] \
        [close_to [dict get $fit limit] [::prodera::stats::chi2_quantile [expr {1.0 - 0.001 / 8}] 3] 1e-12]
} -result {constraint 3 6 1 1}

test fit-constraint-2 {constant term is near the surface it was drawn from} -body {
    set fit [::prodera::fit::variance constraint [case_points variance_setup_3x3.txt] 8]
    set constant [lindex [dict get $fit coefficients] 0]
    expr {$constant > 2.0e-5 && $constant < 3.0e-5}
} -result 1

test fit-constraint-3 {a cross term of clock and data transitions comes back} -body {
    set points {}
    foreach td {0.0186 0.51636 2.5074} {
        foreach tc {0.0186 0.51636 2.5074} {
            set variance [expr {1.0e-5 + 1.7e-4 * $tc * $tc + 3.6e-4 * $td * $td - 1.2e-4 * $tc * $td}]
            lappend points [dict create x $td y $tc variance $variance samples 100]
        }
    }
    set fit [::prodera::fit::variance constraint $points 10]
    list [dict get $fit accepted] [expr {[dict get $fit chi2] < 1e-9}] \
        [close_to [lindex [dict get $fit coefficients] 4] -1.2e-4 1e-9]
} -result {1 1 1}

test fit-wls-1 {exact polynomial comes back with equal weights} -body {
    set truth {0.0214 0.0873 2.316 -0.0041 0.5127 -1.208}
    set design {}
    set values {}
    foreach point $grid {
        lappend design [delay_terms {*}$point]
        lappend values [polynomial $truth {*}$point]
    }
    set fit [::prodera::fit::wls $design $values [lrepeat [llength $grid] 1.0]]
    set misses {}
    foreach coefficient [dict get $fit coefficients] expected $truth {
        if {abs($coefficient - $expected) > 1e-9 * max(1.0, abs($expected))} {
            lappend misses [list $coefficient $expected]
        }
    }
    set misses
} -result {}

test fit-wls-2 {fewer rows than coefficients} -body {
    lindex [failure {::prodera::fit::wls {{1 0.1}} {0.5} {1.0}}] 0
} -result {PRODERA SINGULAR}

# Test the sigma standard error
puts "fit: sigma standard error"

test fit-se-1 {standard error matches the textbook formula} -body {
    set variance 1e-4
    set points [lmap point $grid {
        dict create x [lindex $point 0] y [lindex $point 1] variance $variance samples 100
    }]
    set fit [::prodera::fit::variance delay $points 8]

    # Form the weighted normal matrix
    set weight [expr {99 / (2.0 * $variance * $variance)}]
    set normal {}
    for {set i 0} {$i < 6} {incr i} {
        set line {}
        for {set j 0} {$j < 6} {incr j} {
            set sum 0.0
            foreach point $grid {
                set terms [delay_terms {*}$point]
                set sum [expr {$sum + $weight * [lindex $terms $i] * [lindex $terms $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
    }

    # Apply the textbook formula
    set covariance [invert $normal]
    set terms [delay_terms 0.9 0.07]
    set spread 0.0
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set spread [expr {$spread + [lindex $terms $i] * [lindex $covariance $i $j] * [lindex $terms $j]}]
        }
    }
    set expected [expr {sqrt($spread) / (2.0 * sqrt($variance))}]
    set se [::prodera::fit::sigma_se $fit 0.9 0.07]
    list [close_to $se $expected 1e-6] [format %.4g [expr {$se / $expected}]]
} -result {1 1}

test fit-se-2 {sigma of the flat case} -body {
    set points [lmap point $grid {
        dict create x [lindex $point 0] y [lindex $point 1] variance 1e-4 samples 100
    }]
    set fit [::prodera::fit::variance delay $points 8]
    close_to [::prodera::fit::sigma $fit 0.9 0.07] 0.01 1e-9
} -result 1

# Test the mean shift fit
puts "fit: mean shift"

test fit-shift-1 {shift surface comes back off the grid} -body {
    set truth {0.00031 0.00052 0.0047 -0.00008 0.0011 -0.0023}
    set points {}
    foreach point $grid {
        lassign $point x y
        lappend points [dict create x $x y $y shift [polynomial $truth $x $y] \
            variance [expr {(0.03 * (0.02 + 0.2 * $x + 2.0 * $y)) ** 2}] samples 100]
    }
    set fit [::prodera::fit::mean_shift delay $points]
    list [close_to [::prodera::fit::shift $fit 0.9 0.07] [polynomial $truth 0.9 0.07] 1e-9] \
        [close_to [::prodera::fit::shift $fit 2.0 0.25] [polynomial $truth 2.0 0.25] 1e-9] \
        [expr {[dict get $fit chi2] < 1e-12}] [dict get $fit dof]
} -result {1 1 1 19}

test fit-shift-2 {constraint form shift} -body {
    set points {}
    foreach x {0.0186 0.6408 2.5074} {
        foreach y {0.0186 0.6408 2.5074} {
            lappend points [dict create x $x y $y \
                shift [expr {0.0012 - 0.0003 * $x * $x + 0.0005 * $y * $y}] \
                variance 2.5e-5 samples 100]
        }
    }
    set fit [::prodera::fit::mean_shift constraint $points]
    close_to [::prodera::fit::shift $fit 1.1 0.3] [expr {0.0012 - 0.0003 * 1.21 + 0.0005 * 0.09}] 1e-9
} -result 1

test fit-shift-3 {shift point without a shift} -body {
    set points [lmap point $grid {
        dict create x [lindex $point 0] y [lindex $point 1] variance 1e-4 samples 100
    }]
    lindex [failure {::prodera::fit::mean_shift delay $points}] 0
} -result {PRODERA INPUT}

test fit-index-1 {a fit positive at its grid points but negative between them fails where it is evaluated} -body {
    # 0.95 x^2 - 0.95 x + 0.1 is 0.1, 0.1 and 2.0 at x 0, 1 and 2 and
    # -0.1375 at 0.5; the model evaluates every fit at each index point
    set points {}
    foreach x {0.0 1.0 2.0} {
        foreach y {0.0 1.0 2.0} {
            lappend points [dict create x $x y $y variance [expr {0.95 * $x * $x - 0.95 * $x + 0.1}] samples 100]
        }
    }
    set fit [::prodera::fit::variance delay $points 1]
    list [dict get $fit accepted] [format %.3f [::prodera::fit::evaluate $fit 1.0 1.0]] \
        [catch {::prodera::fit::evaluate $fit 0.5 1.0} message options] [lindex [dict get $options -errorcode] 1]
} -result {1 0.100 1 FIT}

cleanupTests

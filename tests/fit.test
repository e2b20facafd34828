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

# Test the transition forms on a nominal table whose corners all differ
puts "fit: transition forms"

# Nominal transition (ns) and its slopes along the input transition x and the load y
proc nominal {x y} {
    expr {0.02 + 0.3 * $x + 4.0 * $y + 0.05 * $x * $x + 1.5 * $x * $y + 2.0 * $y * $y}
}
proc along {x y} {
    expr {0.3 + 0.1 * $x + 1.5 * $y}
}
proc across {x y} {
    expr {4.0 + 1.5 * $x + 4.0 * $y}
}
set full1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set full2 {0.001 0.0038 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
set table [lmap x $full1 {lmap y $full2 {nominal $x $y}}]
set surface [::prodera::fit::surface $full1 $full2 $table]
set sigma1 {0.0186 0.174 0.3294 1.263 2.5074}
set sigma2 {0.001 0.0066 0.039 0.108 0.3}

# Variance of the slope form with known coefficients
set slopeTruth {4e-8 2e-6 1e-4 2e-6}
proc slope_variance {x y} {
    lassign $::slopeTruth a b c d
    set load [expr {[across $x $y] ** 2}]
    expr {$load * ($a + $b * $y + $c * $y * $y) + $d * ($x * [along $x $y]) ** 2}
}

# Variance of a known relative surface: T^2 times a quadratic in ln x and ln y
set relativeTruth {4e-4 1e-5 -2e-5 1e-5 2e-6 1e-5}
proc relative_variance {x y} {
    set terms [list 1.0 [expr {log($x)}] [expr {log($y)}] [expr {log($x) ** 2}] \
        [expr {log($x) * log($y)}] [expr {log($y) ** 2}]]
    set sum 0.0
    foreach term $terms coefficient $::relativeTruth {
        set sum [expr {$sum + $term * $coefficient}]
    }
    expr {[nominal $x $y] ** 2 * $sum}
}

# Standard normal draws from a fixed seed
proc normals {seed count} {
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set u [expr {rand()}]
        set v [expr {rand()}]
        lappend draws [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * $v)}]
    }
    return $draws
}

# Sample variances of 100 samples on the sigma grid: the truth times
# exp(scale * sqrt(2 / 99) * z), z the draws of a fixed seed, which keeps
# every variance positive at any scale
proc noisy {truth seed scale} {
    set draws [normals $seed 25]
    set points {}
    set i 0
    foreach x $::sigma1 {
        foreach y $::sigma2 {
            set value [$truth $x $y]
            lappend points [dict create x $x y $y samples 100 \
                variance [expr {$value * exp($scale * sqrt(2.0 / 99) * [lindex $draws $i])}]]
            incr i
        }
    }
    return $points
}

test fit-surface-1 {slopes at every index point, ends too, are those of the quadratic table} -body {
    set far {}
    foreach x $full1 row1 [dict get $surface slope1] row2 [dict get $surface slope2] {
        foreach y $full2 s1 $row1 s2 $row2 {
            if {![close_to $s1 [along $x $y] 1e-9] || ![close_to $s2 [across $x $y] 1e-9]} {
                lappend far [list $x $y $s1 $s2]
            }
        }
    }
    set far
} -result {}

test fit-surface-2 {slope row off the grid in both axes, in the first and in the last interval} -body {
    # The slopes are linear in x and y, which bilinear interpolation keeps
    set rows {}
    foreach {x y} {0.05 0.002 2.0 0.2} {
        set load [expr {[across $x $y] ** 2}]
        set hand [list $load [expr {$load * $y}] [expr {$load * $y * $y}] [expr {($x * [along $x $y]) ** 2}]]
        set row [::prodera::fit::Row slope $x $y $surface]
        lappend rows [expr {[llength $row] == 4 && [close_to [lindex $row 0] [lindex $hand 0] 1e-9]
            && [close_to [lindex $row 1] [lindex $hand 1] 1e-9] && [close_to [lindex $row 2] [lindex $hand 2] 1e-9]
            && [close_to [lindex $row 3] [lindex $hand 3] 1e-9]}]
    }
    set rows
} -result {1 1}

test fit-surface-3 {relative row is the nominal value squared times the log quadratic} -body {
    # At an index point the nominal value is the table's own
    set x 0.6408
    set y 0.0648
    set row [::prodera::fit::Row relative $x $y $surface]
    set square [expr {[nominal $x $y] ** 2}]
    list [close_to [lindex $row 0] $square 1e-12] [close_to [lindex $row 4] [expr {$square * log($x) * log($y)}] 1e-12]
} -result {1 1}

test fit-surface-4 {a missing surface, a short index, ragged values and a log form at zero fail} -body {
    list [lindex [failure {::prodera::fit::Row slope 0.5 0.01}] 0] \
        [lindex [failure {::prodera::fit::surface {0.1 0.2} $full2 [lrange $table 0 1]}] 0] \
        [lindex [failure {::prodera::fit::surface $full1 $full2 [lreplace $table 2 2 {1 2 3}]}] 0] \
        [lindex [failure {::prodera::fit::Row logvariance 0.0 0.01 $surface}] 0] \
        [lindex [failure {::prodera::fit::surface $full1 $full2 [lreplace $table 1 1 [lreplace [lindex $table 1] 3 3 x]]}] 0]
} -result {{PRODERA INPUT} {PRODERA INPUT} {PRODERA TABLE} {PRODERA INPUT} {PRODERA TABLE}}

test fit-slope-1 {a known slope-form surface is recovered within two standard errors off the grid} -body {
    set fit [::prodera::fit::variance slope [noisy slope_variance 11 1.0] 16 $surface]
    set far {}
    foreach {x y} {0.6408 0.0648 0.0966 0.0038 2.0 0.2} {
        set truth [expr {sqrt([slope_variance $x $y])}]
        set error [expr {abs([::prodera::fit::sigma $fit $x $y] - $truth)}]
        if {$error > 2.0 * [::prodera::fit::sigma_se $fit $x $y]} {
            lappend far [list $x $y $error]
        }
    }
    list [dict get $fit accepted] [dict get $fit dof] $far
} -result {1 21 {}}

test fit-relative-1 {a known relative surface is recovered within two standard errors off the grid} -body {
    set fit [::prodera::fit::variance relative [noisy relative_variance 12 1.0] 16 $surface]
    set far {}
    foreach {x y} {0.6408 0.0648 0.0966 0.0038 2.0 0.2} {
        set truth [expr {sqrt([relative_variance $x $y])}]
        set error [expr {abs([::prodera::fit::sigma $fit $x $y] - $truth)}]
        if {$error > 2.0 * [::prodera::fit::sigma_se $fit $x $y]} {
            lappend far [list $x $y $error]
        }
    }
    list [dict get $fit accepted] [dict get $fit dof] $far
} -result {1 19 {}}

test fit-slope-2 {the slope form cannot follow a relative surface that bends across the table} -body {
    # Sigma 1 % of the nominal value below the diagonal and 3 % above, as the
    # inverter's output ramp follows its input or its load
    set points {}
    foreach x $sigma1 {
        foreach y $sigma2 {
            set share [expr {$y / 0.12 > $x ? 0.03 : 0.01}]
            lappend points [dict create x $x y $y samples 100 variance [expr {($share * [nominal $x $y]) ** 2}]]
        }
    }
    dict get [::prodera::fit::variance slope $points 16 $surface] accepted
} -result 0

# Scale of the noise at which a slope fit's chi-square over its limit is ratio
proc scale_at {ratio} {
    set low 0.0
    set high 20.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]

        # A noise so large that the fit turns negative lies past any ratio
        if {[catch {::prodera::fit::variance slope [noisy slope_variance 13 $middle] 16 $::surface} fit]} {
            set high $middle
            continue
        }
        if {[dict get $fit chi2] / [dict get $fit limit] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [::prodera::fit::variance slope [noisy slope_variance 13 $low] 16 $::surface]
}

test fit-slope-3 {a slope fit whose chi-square lies 1 % past its limit is rejected, 1 % inside accepted} -body {
    set past [scale_at 1.01]
    set inside [scale_at 0.99]
    list [dict get $past accepted] [format %.2f [expr {[dict get $past chi2] / [dict get $past limit]}]] \
        [dict get $inside accepted] [format %.2f [expr {[dict get $inside chi2] / [dict get $inside limit]}]]
} -result {0 1.01 1 0.99}

# Test the fourth-moment weight
puts "fit: fourth-moment weight"

test fit-spread-1 {kurtosis just past its departure takes the fourth moment, just inside does not, both tails} -body {
    # 2 sqrt(24 / 100) = 0.980: 3.99 and 2.01 depart, 3.97 and 2.03 do not;
    # sqrt(1 + 0.0099 / (2 / 99)) = 1.22068 and sqrt(1 - 0.0099 / (2 / 99)) = 0.71411
    set normal [expr {sqrt(2.0 / 99)}]
    set rows {}
    foreach kurtosis {3.99 3.97 2.01 2.03} {
        set spread [::prodera::fit::Spread 1.0 [dict create samples 100 kurtosis $kurtosis]]
        lappend rows [format %.5f [expr {$spread / $normal}]]
    }
    set rows
} -result {1.22068 1.00000 0.71411 1.00000}

test fit-spread-2 {a heavy-tailed sample gets the fourth-moment weight} -body {
    # 100 quantiles of a Laplace distribution, whose kurtosis is 6
    set values {}
    for {set i 0} {$i < 100} {incr i} {
        set p [expr {($i + 0.5) / 100.0}]
        lappend values [expr {$p < 0.5 ? log(2.0 * $p) : -log(2.0 - 2.0 * $p)}]
    }
    set kurtosis [::prodera::stats::kurtosis $values]
    set point [dict create samples 100 kurtosis $kurtosis]
    list [expr {$kurtosis > 4.5}] \
        [close_to [::prodera::fit::Spread 2.0 $point] [expr {2.0 * sqrt(2.0 / 99 + ($kurtosis - 3.0) / 100)}] 1e-12]
} -result {1 1}

test fit-spread-3 {a point without kurtosis keeps the normal-theory weight; a garbled kurtosis fails} -body {
    set points [noisy slope_variance 11 1.0]
    set plain [::prodera::fit::variance slope $points 16 $surface]
    set heavy [::prodera::fit::variance slope [lmap point $points {dict set point kurtosis 6.0}] 16 $surface]
    list [expr {[dict get $heavy chi2] < [dict get $plain chi2]}] \
        [close_to [::prodera::fit::Spread 1.0 [dict create samples 100]] [expr {sqrt(2.0 / 99)}] 1e-12] \
        [lindex [failure {::prodera::fit::variance slope [lreplace $points 3 3 [dict set point kurtosis x]] 16 $surface}] 0] \
        [lindex [failure {::prodera::fit::variance slope [lreplace $points 3 3 [dict set point kurtosis 0.5]] 16 $surface}] 0]
} -result {1 1 {PRODERA INPUT} {PRODERA INPUT}}

cleanupTests

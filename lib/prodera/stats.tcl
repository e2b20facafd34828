# Sample statistics and the chi-square distribution

namespace eval ::prodera::stats {}

# Whether a value is a finite number
proc ::prodera::stats::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) < Inf}]
}

# Check a sample of numbers
proc ::prodera::stats::Sample {values what} {
    if {[llength $values] < 2} {
        return -code error -errorcode {PRODERA INPUT}  "$what needs at least 2 values, got [llength $values]"
    }
    set numbers {}
    set position 0
    foreach value $values {
        if {![finite $value]} {
            return -code error -errorcode {PRODERA INPUT}  "$what: entry $position is not a finite number: \"$value\""
        }
        lappend numbers [expr {double($value)}]
        incr position
    }
    return $numbers
}

# Mean of a sample
proc ::prodera::stats::mean {values} {
    set numbers [Sample $values mean]
    set total 0.0
    foreach value $numbers {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $numbers]}]
}

# Sample variance, n-1 in the denominator
proc ::prodera::stats::variance {values} {
    set numbers [Sample $values variance]
    set centre [mean $numbers]
    set squares 0.0
    set sum 0.0
    foreach value $numbers {
        set deviation [expr {$value - $centre}]
        set squares [expr {$squares + $deviation * $deviation}]
        set sum [expr {$sum + $deviation}]
    }
    set count [llength $numbers]
    return [expr {($squares - $sum * $sum / $count) / ($count - 1)}]
}

# Sample standard deviation
proc ::prodera::stats::sigma {values} {
    return [expr {sqrt([variance $values])}]
}

# Sample kurtosis: the fourth central moment over the squared second, both
# with n in the denominator; 3 for a normal population
proc ::prodera::stats::kurtosis {values} {
    set numbers [Sample $values kurtosis]
    set count [llength $numbers]
    if {$count < 4} {
        return -code error -errorcode {PRODERA INPUT} "kurtosis: $count values, at least 4 needed"
    }
    set centre [mean $numbers]
    set second 0.0
    set fourth 0.0
    foreach value $numbers {
        set square [expr {($value - $centre) ** 2}]
        set second [expr {$second + $square}]
        set fourth [expr {$fourth + $square * $square}]
    }
    if {$second <= 0.0} {
        return -code error -errorcode {PRODERA INPUT} "kurtosis: the values do not vary"
    }
    return [expr {$count * $fourth / ($second * $second)}]
}

# Logarithm of the gamma function
proc ::prodera::stats::LogGamma {x} {
    if {$x < 0.5} {
        # Reflect below one half
        set pi [expr {acos(-1.0)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [LogGamma [expr {1.0 - $x}]]}]
    }
    set coefficients {
        0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($x + $i)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1.0)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularised lower incomplete gamma function
proc ::prodera::stats::Gamma {a x} {
    if {$x <= 0.0} {
        return {0.0 1.0}
    }
    set front [expr {-$x + $a * log($x) - [LogGamma $a]}]

    # Sum the series below a + 1
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        set denominator $a
        for {set n 1} {$n <= 1000} {incr n} {
            set denominator [expr {$denominator + 1.0}]
            set term [expr {$term * $x / $denominator}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                set p [expr {$sum * exp($front)}]
                return [list $p [expr {1.0 - $p}]]
            }
        }
        return -code error -errorcode {PRODERA CONVERGE}  "incomplete gamma series did not converge at a = $a, x = $x"
    }

    # Use the Lentz continued fraction above
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set i 1} {$i <= 1000} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-16} {
            set q [expr {exp($front) * $h}]
            return [list [expr {1.0 - $q}] $q]
        }
    }
    return -code error -errorcode {PRODERA CONVERGE}  "incomplete gamma continued fraction did not converge at a = $a, x = $x"
}

# Check degrees of freedom
proc ::prodera::stats::Degrees {dof what} {
    if {![finite $dof] || $dof <= 0} {
        return -code error -errorcode {PRODERA INPUT}  "$what: degrees of freedom must be a positive number, got \"$dof\""
    }
    return [expr {double($dof)}]
}

# Chi-square distribution function
proc ::prodera::stats::chi2_cdf {x dof} {
    set dof [Degrees $dof chi2_cdf]
    if {![finite $x]} {
        return -code error -errorcode {PRODERA INPUT}  "chi2_cdf: x is not a finite number: \"$x\""
    }
    return [lindex [Gamma [expr {$dof / 2.0}] [expr {$x / 2.0}]] 0]
}

# Chi-square density
proc ::prodera::stats::Density {x dof} {
    set a [expr {$dof / 2.0}]
    return [expr {exp(($a - 1.0) * log($x) - $x / 2.0 - $a * log(2.0) - [LogGamma $a])}]
}

# Chi-square quantile
proc ::prodera::stats::chi2_quantile {p dof} {
    set dof [Degrees $dof chi2_quantile]
    if {![finite $p] || $p <= 0.0 || $p >= 1.0} {
        return -code error -errorcode {PRODERA INPUT}  "chi2_quantile: probability must lie strictly between 0 and 1, got \"$p\""
    }

    # Bracket the quantile
    set low 0.0
    set high [expr {$dof + 10.0}]
    while {[chi2_cdf $high $dof] < $p} {
        set low $high
        set high [expr {2.0 * $high}]
        if {$high > 1e12} {
            return -code error -errorcode {PRODERA CONVERGE}  "chi2_quantile: no bracket for p = $p at $dof degrees of freedom"
        }
    }

    # Refine to 1e-10 relative
    set x [expr {($low + $high) / 2.0}]
    for {set i 0} {$i < 300} {incr i} {
        set error [expr {[chi2_cdf $x $dof] - $p}]
        if {$error < 0.0} {
            set low $x
        } else {
            set high $x
        }
        set density [Density $x $dof]
        set next [expr {$density > 0.0 ? $x - $error / $density : $low - 1.0}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        if {abs($next - $x) <= 1e-12 * $x || $high - $low <= 1e-12 * $x} {
            return $next
        }
        set x $next
    }
    return -code error -errorcode {PRODERA CONVERGE}  "chi2_quantile: no convergence for p = $p at $dof degrees of freedom"
}

# Standard normal distribution function
proc ::prodera::stats::normal_cdf {x} {
    if {![finite $x]} {
        return -code error -errorcode {PRODERA INPUT}  "normal_cdf: x is not a finite number: \"$x\""
    }
    if {$x == 0.0} {
        return 0.5
    }
    lassign [Gamma 0.5 [expr {$x * $x / 2.0}]] inside outside
    if {$x > 0} {
        return [expr {0.5 + 0.5 * $inside}]
    }
    return [expr {0.5 * $outside}]
}

# Draw from the standard normal distribution (Box and Muller), from rand()
proc ::prodera::stats::normal_draw {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
}

# Draw from the gamma distribution of a shape and a scale (Marsaglia and
# Tsang), from rand()
proc ::prodera::stats::gamma_draw {shape scale} {
    if {![finite $shape] || ![finite $scale] || $shape <= 0.0 || $scale <= 0.0} {
        return -code error -errorcode {PRODERA INPUT} "gamma_draw: shape and scale must be positive numbers, got \"$shape\" and \"$scale\""
    }

    # Raise a shape below one and scale the draw back down
    if {$shape < 1.0} {
        return [expr {[gamma_draw [expr {$shape + 1.0}] $scale] * (1.0 - rand()) ** (1.0 / $shape)}]
    }
    set d [expr {$shape - 1.0 / 3.0}]
    set c [expr {1.0 / sqrt(9.0 * $d)}]
    while 1 {
        set x [normal_draw]
        set v [expr {(1.0 + $c * $x) ** 3}]
        if {$v <= 0.0} {
            continue
        }
        set u [expr {1.0 - rand()}]
        if {$u < 1.0 - 0.0331 * $x ** 4 || log($u) < 0.5 * $x * $x + $d * (1.0 - $v + log($v))} {
            return [expr {$d * $v * $scale}]
        }
    }
}

package provide prodera::stats 0.1

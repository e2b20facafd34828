# Sample statistics tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::stats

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

# Sample eight delays in ns
set delays {0.1027 0.0981 0.1103 0.0995 0.1052 0.1068 0.0974 0.1011}

# Test the sample moments
puts "stats: moments"

test stats-moments-1 {mean of eight delays} -body {
    set total 0.0
    foreach value $delays {
        set total [expr {$total + $value}]
    }
    close_to [::prodera::stats::mean $delays] [expr {$total / 8}] 1e-14
} -result 1

test stats-moments-2 {variance divides by n - 1} -body {
    set centre [expr {[tcl::mathop::+ {*}$delays] / 8}]
    set squares 0.0
    foreach value $delays {
        set squares [expr {$squares + ($value - $centre) ** 2}]
    }
    close_to [::prodera::stats::variance $delays] [expr {$squares / 7}] 1e-12
} -result 1

test stats-moments-3 {sigma is the root of the variance} -body {
    set centre [expr {[tcl::mathop::+ {*}$delays] / 8}]
    set squares 0.0
    foreach value $delays {
        set squares [expr {$squares + ($value - $centre) ** 2}]
    }
    close_to [::prodera::stats::sigma $delays] [expr {sqrt($squares / 7)}] 1e-12
} -result 1

test stats-moments-4 {two values} -body {
    list [::prodera::stats::mean {2 4}] [::prodera::stats::variance {2 4}] \
        [close_to [::prodera::stats::sigma {2 4}] [expr {sqrt(2.0)}] 1e-15]
} -result {3.0 2.0 1}

test stats-moments-5 {variance of a large offset keeps its digits} -body {
    set shifted [lmap value $delays {expr {$value + 1000.0}}]
    close_to [::prodera::stats::variance $shifted] [::prodera::stats::variance $delays] 1e-6
} -result 1

# Test bad samples
puts "stats: bad samples"

test stats-input-1 {one value} -body {
    lindex [failure {::prodera::stats::mean {0.1}}] 0
} -result {PRODERA INPUT}

test stats-input-2 {no values} -body {
    lindex [failure {::prodera::stats::variance {}}] 0
} -result {PRODERA INPUT}

test stats-input-3 {one value for sigma} -body {
    lindex [failure {::prodera::stats::sigma {0.1}}] 0
} -result {PRODERA INPUT}

test stats-input-4 {non-numeric entry in the mean} -body {
    lindex [failure {::prodera::stats::mean {0.1 0.2 fail 0.3}}] 0
} -result {PRODERA INPUT}

test stats-input-5 {non-numeric entry in the variance} -body {
    failure {::prodera::stats::variance {0.1 0.2 0.3 1e-3x}}
} -result {{PRODERA INPUT} {variance: entry 3 is not a finite number: "1e-3x"}}

test stats-input-6 {nan entry} -body {
    lindex [failure {::prodera::stats::sigma {0.1 NaN 0.3}}] 0
} -result {PRODERA INPUT}

# Test chi-square quantiles against tables
puts "stats: chi-square"

test stats-chi2-1 {quantile 0.999 at 19 degrees of freedom} -body {
    close_to [::prodera::stats::chi2_quantile 0.999 19] 43.820 1e-4
} -result 1

test stats-chi2-2 {quantile 0.999 at 6 degrees of freedom} -body {
    close_to [::prodera::stats::chi2_quantile 0.999 6] 22.458 1e-4
} -result 1

test stats-chi2-3 {quantile 0.95 at 1 degree of freedom} -body {
    close_to [::prodera::stats::chi2_quantile 0.95 1] 3.8415 1e-4
} -result 1

test stats-chi2-4 {distribution function undoes the quantile} -body {
    set misses {}
    foreach {p dof} {0.999 19 0.999 6 0.95 1 0.5 3 0.01 40 0.999875 19} {
        set quantile [::prodera::stats::chi2_quantile $p $dof]
        set back [::prodera::stats::chi2_cdf $quantile $dof]
        if {abs($back - $p) > 1e-9} {
            lappend misses [list $p $dof $back]
        }
    }
    set misses
} -result {}

test stats-chi2-5 {distribution function of two degrees of freedom} -body {
    close_to [::prodera::stats::chi2_cdf 3.0 2] [expr {1.0 - exp(-1.5)}] 1e-12
} -result 1

test stats-chi2-6 {quantile outside the open interval} -body {
    list [lindex [failure {::prodera::stats::chi2_quantile 1.0 19}] 0] \
        [lindex [failure {::prodera::stats::chi2_quantile 0.999 0}] 0]
} -result {{PRODERA INPUT} {PRODERA INPUT}}

# Test the normal distribution function
puts "stats: normal"

test stats-normal-1 {centre} -body {
    ::prodera::stats::normal_cdf 0
} -result 0.5

test stats-normal-2 {upper 2.5 % point} -body {
    close_to [::prodera::stats::normal_cdf 1.959964] 0.975 1e-7
} -result 1

test stats-normal-3 {lower 2.5 % point} -body {
    close_to [::prodera::stats::normal_cdf -1.959964] 0.025 1e-5
} -result 1

# Test the sample kurtosis
puts "stats: kurtosis"

test stats-kurtosis-1 {kurtosis of five values against a hand value} -body {
    # Deviations from the mean 4 are -3 -2 -1 0 6: squares sum to 50, fourth
    # powers to 1394, and 5 * 1394 / 50^2 = 2.788
    close_to [::prodera::stats::kurtosis {1 2 3 4 10}] 2.788 1e-12
} -result 1

test stats-kurtosis-2 {a two-point sample has kurtosis 1, a sample with one outlier far more} -body {
    list [close_to [::prodera::stats::kurtosis {-1 1 -1 1 -1 1}] 1.0 1e-12] \
        [expr {[::prodera::stats::kurtosis {0 0 0 0 0 0 0 0 0 1}] > 7.0}]
} -result {1 1}

test stats-kurtosis-3 {too few, constant or garbled values fail} -body {
    list [lindex [failure {::prodera::stats::kurtosis {1 2 3}}] 0] \
        [lindex [failure {::prodera::stats::kurtosis {2 2 2 2}}] 0] \
        [lindex [failure {::prodera::stats::kurtosis {1 2 x 4}}] 0]
} -result {{PRODERA INPUT} {PRODERA INPUT} {PRODERA INPUT}}

cleanupTests

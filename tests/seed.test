# Seed check tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::seed

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# A table of sigmas (ns) on a 2 by 2 index, fitted point by point
proc sigma_table {kind arc name rows} {
    set variance [lmap row $rows {lmap value $row {expr {$value * $value}}}]
    set fit [dict create form points index1 {0.0186 2.5074} index2 {0.001 0.3} variance $variance \
        samples 100 accepted 1 chi2 "" limit "" dof ""]
    dict create kind $kind arc $arc index $kind table $name sigma $rows fit $fit \
        shift_table [lmap row $rows {lmap value $row {expr {0.0}}}]
}

# A model of the inverter holding tables
proc inverter_model {tables} {
    dict create name sg13g2_inv_1 indexes {delay {{0.0186 2.5074} {0.001 0.3}}} tables $tables failed {} fits 4
}

set base {{0.002 0.010} {0.006 0.030}}

# Scale a table's entries
proc scaled {rows factor} {
    lmap row $rows {lmap value $row {expr {$value * $factor}}}
}

# Test the comparison of one table
puts "seed: compare"

test seed-compare-1 {equal tables pass} -body {
    set a [sigma_table delay 0 cell_rise $base]
    set result [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $a]
    list [dict get $result entries] [dict get $result failed] [format %.3f [dict get $result worst ratio]]
} -result {4 0 1.000}

test seed-compare-2 {seed set A just past 20 % above seed set B} -body {
    set a [sigma_table delay 0 cell_rise [scaled $base 1.2001]]
    set b [sigma_table delay 0 cell_rise $base]
    dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b] failed
} -result 3

test seed-compare-3 {seed set A just past 20 % below seed set B} -body {
    set a [sigma_table delay 0 cell_rise [scaled $base 0.7999]]
    set b [sigma_table delay 0 cell_rise $base]
    dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b] failed
} -result 3

test seed-compare-4 {just inside 20 %} -body {
    set a [sigma_table delay 0 cell_rise [scaled $base 1.1999]]
    set b [sigma_table delay 0 cell_rise $base]
    dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b] failed
} -result 0

test seed-compare-5 {0.5 ps floor below 2.5 ps} -body {
    # 2 ps and 2.49 ps differ by 0.49 ps, inside the floor though over 20 %
    # of neither; 2.51 ps would be past it
    set a [sigma_table delay 0 cell_rise {{0.00249 0.010} {0.006 0.030}}]
    set b [sigma_table delay 0 cell_rise $base]
    set c [sigma_table delay 0 cell_rise {{0.00251 0.010} {0.006 0.030}}]
    list [dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b] failed] \
        [dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $c $b] failed]
} -result {0 1}

test seed-compare-6 {the worst entry, unequal values in both orders} -body {
    set b [sigma_table delay 0 cell_rise $base]
    set one [sigma_table delay 0 cell_rise {{0.002 0.011} {0.006 0.034}}]
    set two [sigma_table delay 0 cell_rise {{0.002 0.0124} {0.006 0.031}}]
    lmap a [list $one $two] {
        set worst [dict get [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b] worst]
        list [dict get $worst x] [dict get $worst y] [format %.3f [dict get $worst ratio]]
    }
} -result {{2.5074 0.3 1.133} {0.0186 0.3 1.240}}

test seed-compare-7 {the predicted chance grows as the bound shrinks against the errors} -body {
    set a [sigma_table delay 0 cell_rise $base]
    set result [::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $a]
    # Each entry's error is sigma/sqrt(198), and two of them differ by
    # sigma/9.95. 20 % of sigma is then 1.99 of their spread, a 4.66 % chance,
    # at 10, 6 and 30 ps; at 2 ps the 0.5 ps floor is 2.49 of it, 1.28 %.
    # One less 0.9534^3 times 0.9871 is 0.145
    format %.3f [dict get $result product]
} -result 0.145

test seed-grid-1 {the sigma grid of a fitted table is its points} -body {
    ::prodera::model::Grid [dict create form quadratic points {{x 0.1 y 0.01 variance 1} {x 0.5 y 0.02 variance 2}}]
} -result {0.1 0.01 0.5 0.02}

test seed-grid-2 {a fitted table without its points} -body {
    lindex [failure {::prodera::model::Grid [dict create form quadratic points {}]}] 0
} -result {PRODERA SEED}

test seed-compare-8 {garbled table} -body {
    set a [dict replace [sigma_table delay 0 cell_rise $base] sigma {{0.002 x} {0.006 0.030}}]
    set b [sigma_table delay 0 cell_rise $base]
    lindex [failure {::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b}] 0
} -result {PRODERA SEED}

test seed-compare-9 {ragged table} -body {
    set a [dict replace [sigma_table delay 0 cell_rise $base] sigma {{0.002} {0.006 0.030}}]
    set b [sigma_table delay 0 cell_rise $base]
    lindex [failure {::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $b}] 0
} -result {PRODERA SEED}

test seed-compare-10 {a table on an empty index} -body {
    set a [dict replace [sigma_table delay 0 cell_rise $base] sigma {}]
    lindex [failure {::prodera::seed::compare {{} {}} $a $a}] 0
} -result {PRODERA SEED}

# Test the check of whole models
puts "seed: check"

test seed-check-1 {a table that seed set B failed is a miss} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table delay 0 cell_fall $base]]]
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    dict set b failed [list [dict create arc 0 kind delay table cell_fall \
        label "sg13g2_inv_1 A to Y combinational cell_fall" reason "variance fit rejected"]]
    lmap result [::prodera::seed::check $a $b delay] {
        list [dict get $result table] [::prodera::seed::missed $result] \
            [expr {[dict exists $result error] ? [dict get $result error] : ""}]
    }
} -result {{cell_rise 0 {}} {cell_fall 1 {seed set B left it out: variance fit rejected}}}

test seed-check-4 {each table gets its verdict: pass, past the bound, no value or fit failed} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table delay 0 cell_fall $base] \
        [sigma_table delay 0 rise_transition $base]]]
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table delay 0 rise_transition [scaled $base 1.5]]]]
    dict set a failed [list [dict create arc 0 kind delay table fall_transition \
        label "sg13g2_inv_1 A to Y combinational fall_transition" reason "3 samples have no value" verdict "no value"]]
    dict set b failed [list [dict create arc 0 kind delay table cell_fall \
        label "sg13g2_inv_1 A to Y combinational cell_fall" reason "variance fit rejected" verdict "fit failed"] \
        [dict create arc 0 kind delay table fall_transition \
        label "sg13g2_inv_1 A to Y combinational fall_transition" reason "variance fit rejected"]]
    lmap result [::prodera::seed::check $a $b delay] {
        list [dict get $result table] [dict get $result verdict]
    }
} -result {{cell_rise pass} {cell_fall {fit failed}} {rise_transition {past the bound}} {fall_transition {no value}}}

test seed-check-2 {only the wanted kinds} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table constraint 0 rise_constraint $base]]]
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    llength [::prodera::seed::check $a $b delay]
} -result 1

test seed-check-3 {unknown kinds} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    lindex [failure {::prodera::seed::check $a $a timing}] 0
} -result {PRODERA INPUT}

test seed-check-4 {a model with no tables fails} -body {
    set full [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    set empty [inverter_model {}]
    list [failure {::prodera::seed::check $empty $full delay}] [failure {::prodera::seed::check $full $empty delay}]
} -result {{{PRODERA SEED} {the model of seed set A of sg13g2_inv_1 holds no table}} {{PRODERA SEED} {the model of seed set B of sg13g2_inv_1 holds no table}}}

test seed-check-5 {a table missing from seed set B fails} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table delay 0 cell_fall $base]]]
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    failure {::prodera::seed::check $a $b delay}
} -result {{PRODERA SEED} {tables missing from a seed set: seed set B has no sg13g2_inv_1 A to Y combinational cell_fall}}

test seed-check-6 {a table missing from seed set A fails} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base] [sigma_table delay 0 fall_transition $base]]]
    failure {::prodera::seed::check $a $b delay}
} -result {{PRODERA SEED} {tables missing from a seed set: seed set A has no sg13g2_inv_1 A to Y combinational fall_transition}}

test seed-check-7 {a check that compares no table fails} -body {
    set a [inverter_model [list [sigma_table constraint 0 rise_constraint $base]]]
    set lost [dict replace [sigma_table delay 0 cell_rise $base] sigma {}]
    list [lindex [failure {::prodera::seed::check $a $a delay}] 0] \
        [failure {::prodera::seed::check [inverter_model [list $lost]] [inverter_model [list $lost]] delay}]
} -result {{PRODERA SEED} {{PRODERA SEED} {the seed check of sg13g2_inv_1 compared no table of kinds delay; wanted tables that failed first: 1}}}

test seed-check-8 {a garbled model fails} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    list [lindex [failure {::prodera::seed::check [dict remove $a tables] $a delay}] 0] \
        [lindex [failure {::prodera::seed::check $a [dict replace $a name sg13g2_dfrbp_1] delay}] 0]
} -result {{PRODERA SEED} {PRODERA SEED}}

# Test the chance limit and the expected number of false misses
puts "seed: chance"

# A check result of a compared table with a chance
proc checked {table chance} {
    dict create label "sg13g2_inv_1 A to Y combinational $table" table $table arc 0 kind delay \
        entries 4 failed 0 chance $chance
}

test seed-over-1 {a chance just past 2 % is over the limit, one at it or just under is not, in both orders} -body {
    set past [checked cell_rise 0.0201]
    set at [checked cell_fall 0.02]
    set under [checked rise_transition 0.0199]
    list [lmap result [::prodera::seed::over [list $past $at $under]] {dict get $result table}] \
        [lmap result [::prodera::seed::over [list $under $at $past]] {dict get $result table}]
} -result {cell_rise cell_rise}

test seed-over-2 {a result whose comparison could not run is left to the misses} -body {
    ::prodera::seed::over [list [dict create label x table cell_rise arc 0 kind delay error "seed set B left it out"]]
} -result {}

test seed-over-3 {a missing or garbled chance fails} -body {
    list [lindex [failure {::prodera::seed::over [list [dict remove [checked cell_rise 0.5] chance]]}] 0] \
        [lindex [failure {::prodera::seed::over [list [checked cell_rise many]]}] 0] \
        [lindex [failure {::prodera::seed::over [list [checked cell_rise 1.5]]}] 0]
} -result {{PRODERA SEED} {PRODERA SEED} {PRODERA SEED}}

test seed-expected-1 {the expected number of false misses is the sum of the chances} -body {
    format %.4f [::prodera::seed::expected [list [checked cell_rise 0.145] [checked cell_fall 0.0201] \
        [dict create label x table rise_transition arc 0 kind delay error "left out"]]]
} -result 0.1651

# Test the comparison of mean shifts
puts "seed: mean shift"

test seed-shift-1 {a mean shift just past three standard errors of the difference fails, just inside passes, in both orders} -body {
    # sigma 5 ps from 100 samples in both sets: the bound is
    # 3 sqrt(2 * 25 / 100) = 2.1213 ps
    set index {{0.0186 2.5074} {0.001 0.3}}
    set sigmas {{0.005 0.005} {0.005 0.005}}
    set zero {{0.0 0.0} {0.0 0.0}}
    set bound [expr {3.0 * sqrt(2.0 * 0.005 ** 2 / 100)}]
    set results {}
    foreach factor {1.001 0.999} {
        set moved [list [list 0.0 [expr {$factor * $bound}]] {0.0 0.0}]
        foreach {a b} [list $moved $zero $zero $moved] {
            set result [::prodera::seed::ShiftEntries $index $a $b $sigmas $sigmas 100 100]
            lappend results [dict get $result failed] [format %.4f [expr {1000 * [dict get $result worst bound]}]]
        }
    }
    set results
} -result {1 2.1213 1 2.1213 0 2.1213 0 2.1213}

test seed-shift-2 {the bound follows each seed set's own sigma and sample count} -body {
    # sigma 4 ps from 100 samples and 8 ps from 400: 3 sqrt(0.16 + 0.16) ps
    set result [::prodera::seed::ShiftEntries {{0.0186} {0.001}} {{0.001}} {{0.0}} {{0.004}} {{0.008}} 100 400]
    list [format %.4f [expr {1000 * [dict get $result worst bound]}]] [format %.4f [expr {3.0 * sqrt(0.32)}]] [dict get $result failed]
} -result {1.6971 1.6971 0}

test seed-shift-3 {a garbled mean shift, or a table without one, fails} -body {
    set garbled [failure {::prodera::seed::ShiftEntries {{0.0186} {0.001}} {{x}} {{0.0}} {{0.004}} {{0.004}} 100 100}]
    set a [dict remove [sigma_table delay 0 cell_rise $base] shift_table]
    list [lindex $garbled 0] [lindex [failure {::prodera::seed::compare {{0.0186 2.5074} {0.001 0.3}} $a $a}] 0]
} -result {{PRODERA SEED} {PRODERA SEED}}

test seed-shift-4 {a table whose sigma passes and whose mean shift misses is past the bound} -body {
    set a [inverter_model [list [sigma_table delay 0 cell_rise $base]]]
    set b [inverter_model [list [dict replace [sigma_table delay 0 cell_rise $base] shift_table {{0.002 0.0} {0.0 0.0}}]]]
    set result [lindex [::prodera::seed::check $a $b delay] 0]
    list [dict get $result failed] [dict get $result shift failed] [dict get $result verdict]
} -result {0 1 {past the bound}}

# Test the simulated chance of a false fail
puts "seed: simulated chance"

# Chance that two independent sample sigmas of n samples from one normal
# population, each from a gamma-distributed sample variance, lie within
# the seed check's bound of each other, by Simpson's rule over seed set
# B's sample variance
proc point_pass {sigma samples} {
    set shape [expr {($samples - 1) / 2.0}]
    set scale [expr {2.0 * $sigma * $sigma / ($samples - 1)}]
    set top [expr {4.0 * $sigma * $sigma}]
    set steps 4000
    set width [expr {$top / $steps}]
    set sum 0.0
    for {set i 1} {$i < $steps} {incr i} {
        set v [expr {$i * $width}]
        set density [expr {exp(($shape - 1.0) * log($v) - $v / $scale - [::prodera::stats::LogGamma $shape] - $shape * log($scale))}]
        set root [expr {sqrt($v)}]
        set allowed [::prodera::model::Allowed $root]
        set low [expr {max(0.0, $root - $allowed) ** 2}]
        set high [expr {($root + $allowed) ** 2}]
        set inside [expr {[lindex [::prodera::stats::Gamma $shape [expr {$high / $scale}]] 0]
            - [lindex [::prodera::stats::Gamma $shape [expr {$low / $scale}]] 0]}]
        set sum [expr {$sum + ($i % 2 ? 4.0 : 2.0) * $density * $inside}]
    }
    return [expr {$sum * $width / 3.0}]
}

test seed-simulate-1 {on independent points at a kurtosis of 3 the simulated chance of the sigma rule agrees with the exact product} -body {
    # Nine sigmas of 3 to 12 ps, the index its own grid, so every entry is a
    # grid point; each point fails about 4.6 % of the time
    set rows {{0.003 0.004 0.005} {0.006 0.007 0.008} {0.009 0.010 0.012}}
    set variance [lmap row $rows {lmap value $row {expr {$value * $value}}}]
    set index {{0.0186 0.5 2.5074} {0.001 0.05 0.3}}
    set fit [dict create form points index1 [lindex $index 0] index2 [lindex $index 1] variance $variance \
        kurtosis [lrepeat 3 {3.0 3.0 3.0}] samples 100 accepted 1 chi2 "" limit "" dof ""]
    set table [dict create kind delay arc 0 index delay table cell_rise sigma $rows fit $fit \
        shift_table [lrepeat 3 {0.0 0.0 0.0}]]
    set exact 1.0
    foreach sigma [concat {*}$rows] {
        set exact [expr {$exact * [point_pass $sigma 100]}]
    }
    set exact [expr {1.0 - $exact}]
    set simulated [::prodera::seed::simulate $index $table $table 4 2000 1]
    list [dict get $simulated trials] \
        [expr {abs([dict get $simulated sigma_chance] - $exact) < 3.0 * [dict get $simulated sigma_error]}] \
        [expr {$exact > 0.25 && $exact < 0.45}] [expr {[dict get $simulated chance] >= [dict get $simulated sigma_chance]}]
} -result {2000 1 1 1}

test seed-simulate-2 {the simulated chance of the review's synthetic case agrees with 2,000 sample sets through the fit and the check} -body {
    # The full quadratic exactly right on sg13g2_dfrbp_1's 12 by 12 index
    # of pair 0, sigma from 3 ps at the fastest transitions to about 55 ps
    set index1 {0.0186 0.0966 0.174 0.2517 0.3294 0.42288 0.51636 0.70302 0.88968 1.263 1.8852 2.5074}
    set index2 {0.0186 0.0576 0.0966 0.174 0.2517 0.3294 0.51636 0.70302 0.88968 1.263 1.8852 2.5074}
    set index [list $index1 $index2]
    proc truth {x y} {
        expr {9e-6 + 2e-6 * $y + 4e-4 * $x * $x + 1e-5 * $x * $y + 1e-6 * $y * $y}
    }
    set entry [dict create kind constraint arc 0 index constraint_0 table rise_constraint quantity c.D.setup_rising.rise]
    set means [lmap x $index1 {lmap y $index2 {expr {0.1 + 0.01 * $x}}}]
    set grid1 [::prodera::table::subset $index1 3]
    set grid2 [::prodera::table::subset $index2 3]
    set exact {}
    foreach x $grid1 {
        foreach y $grid2 {
            lappend exact [dict create x $x y $y samples 100 kurtosis 3.0 variance [truth $x $y] shift 0.0 nominal 0.1]
        }
    }
    set table [::prodera::model::Fitted $entry $exact $means $index1 $index2 40]
    set simulated [::prodera::seed::simulate $index $table $table 40 2000 7]

    # Draw 2,000 pairs of sample sets of 100 normal samples a grid point
    expr {srand(11)}
    set fails 0
    for {set trial 0} {$trial < 2000} {incr trial} {
        set sides {}
        foreach side {A B} {
            set points {}
            foreach x $grid1 {
                foreach y $grid2 {
                    set sigma [expr {sqrt([truth $x $y])}]
                    set values [lmap i [lrepeat 100 0] {expr {0.1 + $sigma * [::prodera::stats::normal_draw]}}]
                    lappend points [dict create x $x y $y samples 100 variance [::prodera::stats::variance $values] \
                        kurtosis [::prodera::stats::kurtosis $values] shift 0.0 nominal 0.1]
                }
            }
            lappend sides $points
        }
        try {
            lassign [lmap points $sides {::prodera::model::Fitted $entry $points $means $index1 $index2 40}] a b
            if {[dict get [::prodera::seed::compare $index $a $b] failed]} {
                incr fails
            }
        } trap {PRODERA} {} {
            incr fails
        }
    }
    set brute [expr {$fails / 2000.0}]
    set spread [expr {hypot([dict get $simulated error], sqrt($brute * (1.0 - $brute) / 2000.0))}]
    puts "seed-simulate-2: simulated [format %.4f [dict get $simulated chance]], 2,000 sample sets [format %.4f $brute]"
    list [expr {abs([dict get $simulated chance] - $brute) < 3.0 * $spread}] [expr {$brute > 0.05}]
} -result {1 1}

test seed-simulate-3 {a trial count of zero or a garbled one fails} -body {
    set table [sigma_table delay 0 cell_rise $base]
    list [lindex [failure {::prodera::seed::simulate {{0.0186 2.5074} {0.001 0.3}} $table $table 4 0}] 0] \
        [lindex [failure {::prodera::seed::simulate {{0.0186 2.5074} {0.001 0.3}} $table $table 4 many}] 0]
} -result {{PRODERA INPUT} {PRODERA INPUT}}

test seed-simulate-4 {grids of the two seed sets that differ fail} -body {
    set a [sigma_table delay 0 cell_rise $base]
    set b [dict replace $a fit [dict replace [dict get $a fit] index2 {0.001 0.2}]]
    lindex [failure {::prodera::seed::simulate {{0.0186 2.5074} {0.001 0.3}} $a $b 4 10}] 0
} -result {PRODERA SEED}

test seed-gamma-1 {gamma draws have the mean and variance of their shape and scale} -body {
    expr {srand(3)}
    set draws [lmap i [lrepeat 20000 0] {::prodera::stats::gamma_draw 49.5 0.0202}]
    set small [lmap i [lrepeat 20000 0] {::prodera::stats::gamma_draw 0.5 2.0}]
    # Means 0.9999 and 1.0, variances 0.0202 and 2.0; a mean of 20,000 draws
    # errs by about 0.001 and 0.01
    list [expr {abs([::prodera::stats::mean $draws] - 0.9999) < 0.005}] \
        [expr {abs([::prodera::stats::variance $draws] / 0.0202 - 1.0) < 0.05}] \
        [expr {abs([::prodera::stats::mean $small] - 1.0) < 0.05}] \
        [expr {abs([::prodera::stats::variance $small] / 2.0 - 1.0) < 0.1}]
} -result {1 1 1 1}

test seed-gamma-2 {a shape or scale that is not positive fails} -body {
    list [lindex [failure {::prodera::stats::gamma_draw 0 1}] 0] [lindex [failure {::prodera::stats::gamma_draw 2 -1}] 0] \
        [lindex [failure {::prodera::stats::gamma_draw x 1}] 0]
} -result {{PRODERA INPUT} {PRODERA INPUT} {PRODERA INPUT}}

test seed-error-1 {a point-by-point sigma's standard error keeps a kurtosis that departs from 3} -body {
    # 1 ps from 100 samples: normal theory sigma / sqrt(2 * 99); at a kurtosis of 5,
    # past 3 + 2 sqrt(0.24) = 3.98, sigma / 2 * sqrt(2 / 99 + 2 / 100); at
    # 3.9, inside the departure, normal theory again
    set fit [dict create form points index1 {0.0186 2.5074} index2 {0.001 0.3} \
        variance {{1e-6 1e-6} {1e-6 1e-6}} kurtosis {{5.0 5.0} {3.9 3.9}} samples 100]
    list [format %.6f [expr {1e3 * [::prodera::model::SigmaError $fit 0.0186 0.001]}]] \
        [format %.6f [expr {0.5 * sqrt(2.0 / 99 + 2.0 / 100)}]] \
        [format %.6f [expr {1e3 * [::prodera::model::SigmaError $fit 2.5074 0.3]}]] \
        [format %.6f [expr {1.0 / sqrt(2.0 * 99)}]]
} -result {0.100252 0.100252 0.071067 0.071067}

cleanupTests

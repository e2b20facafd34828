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
    dict create kind $kind arc $arc index $kind table $name sigma $rows fit $fit
}

# A model of the inverter holding tables
proc inverter_model {tables} {
    dict create name sg13g2_inv_1 indexes {delay {{0.0186 2.5074} {0.001 0.3}}} tables $tables failed {}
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
    format %.3f [dict get $result chance]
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
    set b [inverter_model [list [sigma_table delay 0 cell_rise $base] \
        [dict replace [sigma_table delay 0 rise_transition $base] fit [dict replace [dict get [sigma_table delay 0 rise_transition $base] fit] \
            variance {{0.000002 0.0002} {0.00002 0.0004}}]]]]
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

cleanupTests

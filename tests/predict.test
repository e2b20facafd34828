# Threshold prediction tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::predict

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Calibration draws whose shift follows a rule of the crossings
#
# Each draw gets the crossings d.n1, d.n2, c.k1 and c.k2 from fixed
# pseudo-random offsets, and rule maps them to the shift.
proc draws {rule {count 10}} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        set crossings [dict create \
            d.n1 [expr {0.100 + 0.003 * sin(1.7 * $i)}] \
            d.n2 [expr {0.200 + 0.002 * cos(2.3 * $i + 0.4)}] \
            c.k1 [expr {0.050 + 0.004 * sin(0.9 * $i + 1.1)}] \
            c.k2 [expr {0.080 + 0.001 * cos(3.1 * $i)}]]
        dict with crossings {}
        lappend found [list [expr $rule] $crossings]
    }
    return $found
}

# Test the fit
puts "predict: fit"

test predict-fit-1 {a shift in proportion to one crossing comes back} -body {
    set model [::prodera::predict::fit [draws {2.0 * ${d.n1} - 0.2}]]
    list [dict get $model keys] [lmap value [dict get $model coefficients] {format %.6f $value}] \
        [expr {[dict get $model residual] < 1e-9}]
} -result {d.n1 {-0.200000 2.000000} 1}

test predict-fit-2 {a shift that follows a data and a clock crossing together} -body {
    set model [::prodera::predict::fit [draws {${d.n2} - ${c.k1} - 0.15}]]
    list [dict get $model keys] [lmap value [dict get $model coefficients] {format %.6f $value}]
} -result {{d.n2 c.k1} {-0.150000 1.000000 -1.000000}}

test predict-fit-3 {a shift that no crossing explains keeps the mean alone} -body {
    set shifts {0.004 -0.003 0.001 0.006 -0.005 0.002 -0.001 0.003 -0.004 0.0}
    set model [::prodera::predict::fit [lmap shift $shifts {list $shift [dict create c.flat 0.3]}]]
    list [dict get $model keys] [format %.6f [lindex [dict get $model coefficients] 0]]
} -result {{} 0.000300}

test predict-fit-4 {the leave-one-out residual of the mean model against a formula worked out in the test} -body {
    # Five shifts of 0 and one of 0.006 with a flat crossing: the mean model's
    # leave-one-out residuals are e/(1-1/n), e the deviation from the mean 0.001
    set calibration {}
    foreach shift {0 0 0 0 0 0.006} {
        lappend calibration [list $shift [dict create c.flat 1.0]]
    }
    set model [::prodera::predict::fit $calibration]
    set hand [expr {sqrt((5 * (0.001 * 1.2) ** 2 + (0.005 * 1.2) ** 2) / 6.0)}]
    list [dict get $model keys] [format %.9f [dict get $model residual]] [format %.9f $hand]
} -result {{} 0.002683282 0.002683282}

test predict-fit-8 {the fit keeps the mean shift of its draws} -body {
    format %.6f [dict get [::prodera::predict::fit [draws {0.001 * $i}]] mean]
} -result 0.004500

test predict-fit-5 {five draws are too few} -body {
    lindex [failure {::prodera::predict::fit [draws {${d.n1}} 5]}] 0
} -result {PRODERA PREDICT}

test predict-fit-6 {a garbled draw is refused} -body {
    set calibration [draws {${d.n1}}]
    lset calibration 3 0 0.01x
    lindex [failure {::prodera::predict::fit $calibration}] 0
} -result {PRODERA PREDICT}

test predict-fit-7 {a crossing missing in one draw is not used} -body {
    set calibration [draws {3.0 * ${c.k2}}]
    set crossings [lindex $calibration 4 1]
    dict set crossings c.k2 ""
    lset calibration 4 1 $crossings
    expr {"c.k2" ni [dict get [::prodera::predict::fit $calibration] keys]}
} -result 1

# Test the prediction of one draw
puts "predict: shift"

test predict-shift-1 {the shift of a draw from its crossings} -body {
    format %.6f [::prodera::predict::shift {keys {d.n2 c.k1} coefficients {-0.15 1.0 -1.0} mean 0.01} \
        {d.n2 0.21 c.k1 0.04 c.k2 0.08}]
} -result 0.020000

test predict-shift-2 {a draw without the model's crossing takes the mean} -body {
    ::prodera::predict::shift {keys {d.n2 c.k1} coefficients {-0.15 1.0 -1.0} mean 0.01} {d.n2 0.21 c.k1 ""}
} -result 0.01

test predict-shift-3 {a garbled model is refused} -body {
    lindex [failure {::prodera::predict::shift {keys {d.n2} coefficients {-0.15 1.0 2.0}} {d.n2 0.21}}] 0
} -result {PRODERA PREDICT}

test predict-shift-4 {a missing crossing without a mean is refused} -body {
    lindex [failure {::prodera::predict::shift {keys {d.n2} coefficients {-0.15 1.0}} {}}] 0
} -result {PRODERA PREDICT}

cleanupTests

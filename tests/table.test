# Table interpolation and refinement tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::table

# Catch an expected error
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Compare within an absolute tolerance
proc close_by {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# Build a 3x3 table
set transitions {0.1 0.5 1.3}
set loads {0.002 0.01 0.05}
set delays {{1.0 2.0 4.5} {1.7 3.1 6.2} {2.9 4.4 9.8}}

# Weigh four cell corners
proc blend {low_low low_high high_low high_high fx fy} {
    expr {(1.0 - $fx) * (1.0 - $fy) * $low_low + (1.0 - $fx) * $fy * $low_high
        + $fx * (1.0 - $fy) * $high_low + $fx * $fy * $high_high}
}

# Test two-axis interpolation
puts "table: interpolate"

test table-interpolate-1 {grid point} -body {
    ::prodera::table::interpolate $transitions $loads $delays 0.5 0.01
} -result 3.1

test table-interpolate-2 {far corner} -body {
    ::prodera::table::interpolate $transitions $loads $delays 1.3 0.05
} -result 9.8

test table-interpolate-3 {off the grid in both axes} -body {
    set expected [blend 1.0 2.0 1.7 3.1 0.25 0.25]
    close_by [::prodera::table::interpolate $transitions $loads $delays 0.2 0.004] $expected 1e-12
} -result 1

test table-interpolate-4 {last interval of both axes} -body {
    set expected [blend 3.1 6.2 4.4 9.8 0.75 0.75]
    close_by [::prodera::table::interpolate $transitions $loads $delays 1.1 0.04] $expected 1e-12
} -result 1

test table-interpolate-5 {mixed cell} -body {
    set expected [blend 1.7 3.1 2.9 4.4 0.5 0.2]
    close_by [::prodera::table::interpolate $transitions $loads $delays 0.9 0.0036] $expected 1e-12
} -result 1

test table-interpolate-6 {linear extrapolation above both axes} -body {
    set expected [blend 3.1 6.2 4.4 9.8 1.5 1.5]
    close_by [::prodera::table::interpolate $transitions $loads $delays 1.7 0.07] $expected 1e-12
} -result 1

test table-interpolate-7 {linear extrapolation below both axes} -body {
    set expected [blend 1.0 2.0 1.7 3.1 -0.25 -0.25]
    close_by [::prodera::table::interpolate $transitions $loads $delays 0.0 0.0] $expected 1e-12
} -result 1

# Test one-axis interpolation
puts "table: interpolate1"

test table-interpolate1-1 {grid point} -body {
    ::prodera::table::interpolate1 $transitions {1.0 1.7 2.9} 0.5
} -result 1.7

test table-interpolate1-2 {first interval} -body {
    close_by [::prodera::table::interpolate1 $transitions {1.0 1.7 2.9} 0.2] [expr {1.0 + 0.25 * 0.7}] 1e-12
} -result 1

test table-interpolate1-3 {last interval} -body {
    close_by [::prodera::table::interpolate1 $transitions {1.0 1.7 2.9} 1.1] [expr {1.7 + 0.75 * 1.2}] 1e-12
} -result 1

test table-interpolate1-4 {extrapolation on both sides} -body {
    list [close_by [::prodera::table::interpolate1 $transitions {1.0 1.7 2.9} 1.7] [expr {1.7 + 1.5 * 1.2}] 1e-12] \
        [close_by [::prodera::table::interpolate1 $transitions {1.0 1.7 2.9} 0.0] [expr {1.0 - 0.25 * 0.7}] 1e-12]
} -result {1 1}

# Test bad tables
puts "table: bad tables"

test table-input-1 {ragged table} -body {
    lindex [failure {::prodera::table::interpolate $transitions $loads {{1.0 2.0 4.5} {1.7 3.1} {2.9 4.4 9.8}} 0.5 0.01}] 0
} -result {PRODERA TABLE}

test table-input-2 {repeated index entry} -body {
    lindex [failure {::prodera::table::interpolate {0.1 0.5 0.5} $loads $delays 0.3 0.01}] 0
} -result {PRODERA TABLE}

test table-input-3 {decreasing second index} -body {
    lindex [failure {::prodera::table::interpolate $transitions {0.002 0.05 0.01} $delays 0.3 0.01}] 0
} -result {PRODERA TABLE}

test table-input-4 {non-numeric table entry} -body {
    lindex [failure {::prodera::table::interpolate $transitions $loads {{1.0 2.0 4.5} {1.7 x 6.2} {2.9 4.4 9.8}} 0.5 0.01}] 0
} -result {PRODERA TABLE}

test table-input-5 {non-numeric index entry} -body {
    lindex [failure {::prodera::table::interpolate1 {0.1 0.5ns 1.3} {1.0 1.7 2.9} 0.3}] 0
} -result {PRODERA TABLE}

test table-input-6 {one-axis values shorter than the index} -body {
    lindex [failure {::prodera::table::interpolate1 $transitions {1.0 1.7} 0.3}] 0
} -result {PRODERA TABLE}

test table-input-7 {too few rows} -body {
    lindex [failure {::prodera::table::interpolate $transitions $loads {{1.0 2.0 4.5} {1.7 3.1 6.2}} 0.5 0.01}] 0
} -result {PRODERA TABLE}

# Test index subsets
puts "table: subset"

test table-subset-1 {seven entries into five} -body {
    ::prodera::table::subset {0.0186 0.0564 0.174 0.3984 0.6408 1.263 2.5074} 5
} -result {0.0186 0.174 0.3984 1.263 2.5074}

test table-subset-2 {five entries into five} -body {
    ::prodera::table::subset {0.001 0.039 0.108 0.18 0.3} 5
} -result {0.001 0.039 0.108 0.18 0.3}

test table-subset-3 {three entries into five} -body {
    lindex [failure {::prodera::table::subset {0.001 0.108 0.3} 5}] 0
} -result {PRODERA TABLE}

# Evaluate a bilinear function
proc flat_surface {points} {
    lmap point $points {
        lassign $point x y
        set value [expr {0.02 + 0.3 * $x + 1.5 * $y + 2.0 * $x * $y}]
        list $value [expr {2.0 * $value}]
    }
}

# Evaluate a bend in x
proc bent_surface {points} {
    lmap point $points {
        lassign $point x y
        list [expr {0.1 + 0.5 * $y + 2.0 * abs($x - 0.3)}]
    }
}

# Evaluate a bump that is zero on every grid line, so that in the
# first round only the cell centre can fail.
proc bump_surface {points} {
    lmap point $points {
        lassign $point x y
        list [expr {$x * ($x - 1.0) * $y * ($y - 1.0)}]
    }
}

# Evaluate a parabola
proc bowl_surface {points} {
    lmap point $points {
        lassign $point x y
        list [expr {$x * $x + $y * $y}]
    }
}

# Evaluate with a garbled value
proc garbled_surface {points} {
    lmap point $points {
        lassign $point x y
        expr {$x > 0.5 && $y > 0.5 ? "0.4.1" : [list [expr {$x + $y}]]}
    }
}

# Test index refinement
puts "table: refine"

test table-refine-1 {bilinear function needs no new points} -body {
    set result [::prodera::table::refine {0.0186 0.6408 2.5074} {0.001 0.1 0.3} flat_surface 1.0 1e-6 9]
    list [dict get $result rounds] [dict get $result index1] [dict get $result index2] \
        [dict get $result unmet] [dict get $result evaluated] [llength [dict get $result values]]
} -result {1 {0.0186 0.6408 2.5074} {0.001 0.1 0.3} {} 25 2}

test table-refine-2 {bend in x adds points on index1 only} -body {
    set result [::prodera::table::refine {0.0 1.0 2.0 3.0} {0.0 1.0 2.0} bent_surface 0.0 0.02 40]
    set index1 [dict get $result index1]
    set added [lmap x $index1 {if {$x in {0.0 1.0 2.0 3.0}} continue; set x}]
    set far [lmap x $added {if {abs($x - 0.3) < 0.25} continue; set x}]
    list [dict get $result index2] [expr {[llength $added] > 0}] $far [dict get $result unmet]
} -result {{0.0 1.0 2.0} 1 {} {}}

test table-refine-3 {failing centre adds both midpoints} -body {
    set result [::prodera::table::refine {0.0 1.0} {0.0 1.0} bump_surface 0.0 0.025 5]
    list [dict get $result rounds] [dict get $result index1] [dict get $result index2] \
        [dict get $result unmet]
} -result {2 {0.0 0.5 1.0} {0.0 0.5 1.0} {}}

test table-refine-4 {no convergence stops at maxlen} -body {
    set result [::prodera::table::refine {0.0 1.0} {0.0 1.0} bowl_surface 0.0 1e-9 9]
    list [dict get $result rounds] [llength [dict get $result index1]] \
        [llength [dict get $result index2]] [expr {[llength [dict get $result unmet]] > 0}] \
        [dict get [dict get $result worst] kind]
} -result {4 9 9 1 centre}

test table-refine-5 {garbled value from evaluate} -body {
    lindex [failure {::prodera::table::refine {0.0 1.0} {0.0 1.0} garbled_surface 1.0 1e-6 9}] 0
} -result {PRODERA EVALUATE}

test table-refine-6 {index longer than maxlen} -body {
    lindex [failure {::prodera::table::refine {0.0 1.0 2.0} {0.0 1.0} flat_surface 1.0 1e-6 2}] 0
} -result {PRODERA TABLE}

# Test midpoint checks by two probes
puts "table: two-probe midpoint checks"

# Check midpoints of a surface as a search would: within where the value lies
# inside the bound, else the value itself; count the points checked
proc probed {surface items} {
    lmap item $items {
        lassign $item x y estimates bounds
        incr ::probed
        set values [lindex [$surface [list [list $x $y]]] 0]
        lmap value $values estimate $estimates bound $bounds {
            expr {abs($value - $estimate) < $bound ? "within" : $value}
        }
    }
}

# Give a garbled check
proc garbled_check {items} {
    lmap item $items {list maybe}
}

test table-verify-1 {bilinear surface: every midpoint checked, none evaluated} -body {
    set ::probed 0
    set result [::prodera::table::refine {0.0186 0.6408 2.5074} {0.001 0.1 0.3} flat_surface 1.0 1e-6 9 {probed flat_surface}]
    list [dict get $result evaluated] [dict get $result verified] $::probed [dict get $result unmet] \
        [dict get $result index1] [dict get [dict get $result worst] direct]
} -result {9 16 16 {} {0.0186 0.6408 2.5074} {}}

test table-verify-2 {bend in x adds points from checked values} -body {
    set plain [::prodera::table::refine {0.0 1.0 2.0 3.0} {0.0 1.0 2.0} bent_surface 0.0 0.02 40]
    set checked [::prodera::table::refine {0.0 1.0 2.0 3.0} {0.0 1.0 2.0} bent_surface 0.0 0.02 40 {probed bent_surface}]
    list [expr {[dict get $checked index1] eq [dict get $plain index1]}] [dict get $checked index2] \
        [dict get $checked unmet] [expr {[dict get $checked evaluated] < [dict get $plain evaluated]}]
} -result {1 {0.0 1.0 2.0} {} 1}

test table-verify-4 {a point checked against two estimates keeps both replies} -body {
    set checked [dict create {0.5 0.5} {{{1.0} {within}} {{1.2} {1.31}}}]
    list [::prodera::table::Record $checked {0.5 0.5} {1.0}] [::prodera::table::Record $checked {0.5 0.5} {1.2}] \
        [::prodera::table::Record $checked {0.5 0.5} {1.1}] [::prodera::table::Record $checked {0.25 0.5} {1.0}]
} -result {within 1.31 {} {}}

test table-verify-3 {garbled check} -body {
    lindex [failure {::prodera::table::refine {0.0 1.0} {0.0 1.0} flat_surface 1.0 1e-6 9 garbled_check}] 0
} -result {PRODERA EVALUATE}

# A value within the bound of an estimate meets the midpoint rule at the
# bound's edge on either side
test table-bound-1 {percentage bound holds at both edges} -body {
    set estimate 0.2
    set bound [::prodera::table::bound $estimate 2.5 0.001]
    set low [expr {$estimate - $bound}]
    set high [expr {$estimate + $bound}]
    list [format %.6f $bound] \
        [expr {abs($low - $estimate) <= 0.025 * abs($low) + 1e-15}] \
        [expr {abs($high - $estimate) <= 0.025 * abs($high) + 1e-15}]
} -result {0.004878 1 1}

test table-bound-2 {absolute bound for a small estimate, either sign} -body {
    list [::prodera::table::bound 0.01 2.5 0.001] [::prodera::table::bound -0.01 2.5 0.001]
} -result {0.001 0.001}

test table-bound-3 {negative estimate uses its size} -body {
    format %.6f [::prodera::table::bound -0.3 2.5 0.001]
} -result 0.007317

cleanupTests

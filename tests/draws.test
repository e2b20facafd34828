# Sample and full search comparison tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::draws

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Make a record of one draw
proc record {quantity sample fast full} {
    dict create quantity $quantity data 0.0186 clock 0.0186 sample $sample seed [expr {51 + 1000 * $sample}] \
        fast $fast full $full fast_steps 3 full_steps 9 error ""
}

set setup c.setup_rising.rise
set hold c.hold_rising.fall
set wanted [list [list $setup 0.0186 0.0186 0] [list $hold 0.0186 0.0186 0]]

# Test the per-draw check
puts "draws: judge"

test draws-judge-1 {pairs just inside the tolerance} -body {
    set records [list [record $setup 0 0.1209999 0.1200] [record $hold 0 -0.0235 -0.0244999]]
    dict get [::prodera::draws::judge $records $wanted 0.001] failed
} -result 0

test draws-judge-2 {sample search just past the tolerance above the full one} -body {
    set records [list [record $setup 0 0.1210001 0.1200] [record $hold 0 -0.0235 -0.0235]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 0]]
} -result {1 1}

test draws-judge-3 {sample search just past the tolerance below the full one} -body {
    set records [list [record $setup 0 0.1200 0.1200] [record $hold 0 -0.0245001 -0.0235]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match FAIL* [lindex [dict get $verdict lines] 1]]
} -result {1 1}

test draws-judge-4 {missing draw} -body {
    set records [list [record $setup 0 0.1200 0.1200]]
    set verdict [::prodera::draws::judge $records $wanted 0.001]
    list [dict get $verdict failed] [string match "*no record*" [lindex [dict get $verdict lines] 1]]
} -result {1 1}

test draws-judge-5 {draw whose search failed} -body {
    set broken [dict replace [record $setup 0 "" ""] error "search: no pass and fail straddle"]
    set records [list $broken [record $hold 0 -0.0235 -0.0235]]
    dict get [::prodera::draws::judge $records $wanted 0.001] failed
} -result 1

# Test the sigma of a point by either search
puts "draws: sigmas"

test draws-sigmas-1 {hand values} -body {
    # Full values 1, 2, 3 ps have sigma 1 ps; sample values 1, 2, 3.2 ps
    # have mean 2.0667 and sigma sqrt(((-1.0667)^2 + (-0.0667)^2 + 1.1333^2) / 2)
    set records [list [record $setup 0 0.001 0.001] [record $setup 1 0.002 0.002] [record $setup 2 0.0032 0.003]]
    set point [lindex [::prodera::draws::sigmas $records] 0]
    list [dict get $point count] [format %.6f [expr {1000 * [dict get $point full]}]] \
        [format %.6f [expr {1000 * [dict get $point fast]}]] [format %.4f [dict get $point difference]]
} -result {3 1.000000 1.101514 0.1015}

test draws-sigmas-2 {a draw without a value} -body {
    set records [list [record $setup 0 0.001 0.001] [record $setup 1 "" 0.002] [record $setup 2 0.003 0.003]]
    lindex [failure {::prodera::draws::sigmas $records}] 0
} -result {PRODERA DRAWS}

test draws-sigmas-3 {points kept apart} -body {
    set records [list [record $setup 0 0.001 0.001] [record $hold 0 -0.02 -0.02] \
        [record $setup 1 0.002 0.002] [record $hold 1 -0.03 -0.03]]
    lmap point [::prodera::draws::sigmas $records] {
        list [dict get $point quantity] [format %.4f [expr {1000 * [dict get $point full]}]]
    }
} -result {{c.setup_rising.rise 0.7071} {c.hold_rising.fall 7.0711}}

cleanupTests

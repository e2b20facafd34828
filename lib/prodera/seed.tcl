# Sigma of seed set A held to seed set B

package require prodera::stats
package require prodera::model

namespace eval ::prodera::seed {
    # Bound of an entry: 20 % of seed set B's value or 0.5 ps, whichever is larger
    variable bound {pct 20.0 abs 0.0005}
}

# Whether a table is of the kinds compared: delay (cell and transition
# tables) or all
proc ::prodera::seed::wanted {table kinds} {
    switch -- $kinds {
        all {return 1}
        delay {return [expr {[dict get $table kind] eq "delay"}]}
        default {
            return -code error -errorcode {PRODERA INPUT} "seed check kinds are delay or all, not \"$kinds\""
        }
    }
}

# Compare the sigma of one table of seed set A with seed set B's fit
#
# index is {index1 index2} of the table, a and b the table dicts of the two
# models. Returns a dict: entries, failed (entries past the bound), worst
# (x, y, a, b, ratio a/b and score, the error over the bound) and chance,
# the predicted chance that a correct table fails, taken as the sum over the
# entries of the chance that two correct sigmas differ by more than the
# bound, with the standard errors that the fits' leverage gives. The sum is
# an upper bound, since neighbouring entries of a fitted table move together.
proc ::prodera::seed::compare {index a b} {
    variable bound
    lassign $index index1 index2
    foreach {name table} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $table fit] || ![dict exists $table sigma]} {
            return -code error -errorcode {PRODERA SEED} "the table of $name has no fit or sigma"
        }
    }
    set sigmas [dict get $a sigma]
    if {[llength $sigmas] != [llength $index1]} {
        return -code error -errorcode {PRODERA SEED} "the table of seed set A has [llength $sigmas] rows for [llength $index1] index_1 entries"
    }
    set worst ""
    set failed 0
    set entries 0
    set chance 0.0
    foreach x $index1 row $sigmas {
        if {[llength $row] != [llength $index2]} {
            return -code error -errorcode {PRODERA SEED} "the table of seed set A has a row of [llength $row] entries for [llength $index2] index_2 entries"
        }
        foreach y $index2 value $row {
            if {![::prodera::stats::finite $value] || $value <= 0} {
                return -code error -errorcode {PRODERA SEED} "seed set A gives no sigma at $x, $y: \"$value\""
            }
            set other [::prodera::model::Sigma [dict get $b fit] $x $y]
            set allowed [expr {max([dict get $bound pct] / 100.0 * $other, [dict get $bound abs])}]
            set score [expr {abs($value - $other) / $allowed}]
            set spread [expr {hypot([::prodera::model::SigmaError [dict get $a fit] $x $y],
                                    [::prodera::model::SigmaError [dict get $b fit] $x $y])}]
            set chance [expr {$chance + 2.0 * (1.0 - [::prodera::stats::normal_cdf [expr {$allowed / $spread}]])}]
            incr entries
            if {$score > 1.0} {
                incr failed
            }
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create x $x y $y a $value b $other ratio [expr {$value / $other}] score $score]
            }
        }
    }
    return [dict create entries $entries failed $failed worst $worst chance [expr {min(1.0, $chance)}]]
}

# Compare every wanted table of two models of a cell
#
# Returns one dict a table of model A: label, table, arc, kind, and either
# the result of compare or error, where seed set B lacks the table or a
# comparison could not run; such a table counts as failed.
proc ::prodera::seed::check {a b kinds} {
    set results {}
    set others [dict create]
    foreach table [dict get $b tables] {
        dict set others [list [dict get $table kind] [dict get $table arc] [dict get $table table]] $table
    }
    set cell [::prodera::measure::cell [dict get $a name]]
    foreach table [dict get $a tables] {
        if {![wanted $table $kinds]} {
            continue
        }
        set key [list [dict get $table kind] [dict get $table arc] [dict get $table table]]
        set record [dict create label [::prodera::model::Label $cell $table] table [dict get $table table] \
            arc [dict get $table arc] kind [dict get $table kind]]
        if {![dict exists $others $key]} {
            lappend results [dict merge $record [dict create error "seed set B has no such table"]]
            continue
        }
        try {
            set index [dict get $a indexes [dict get $table index]]
            lappend results [dict merge $record [compare $index $table [dict get $others $key]]]
        } trap {PRODERA} {message} {
            lappend results [dict merge $record [dict create error $message]]
        }
    }

    # Refuse a model A that failed a wanted table outright
    foreach failed [dict get $a failed] {
        if {[wanted $failed $kinds]} {
            lappend results [dict create label [dict get $failed label] table [dict get $failed table] \
                arc [dict get $failed arc] kind [dict get $failed kind] error "seed set A left it out: [dict get $failed reason]"]
        }
    }
    return $results
}

# Whether a check result is a miss
proc ::prodera::seed::missed {result} {
    return [expr {[dict exists $result error] || [dict get $result failed] > 0}]
}

package provide prodera::seed 0.1

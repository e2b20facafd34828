# Sigma of seed set A held to seed set B

package require prodera::stats
package require prodera::model

namespace eval ::prodera::seed {
    # Greatest predicted chance that a correct table fails the check
    variable chance 0.02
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
# models. Each entry is held to 20 % of seed set B's sigma or 0.5 ps,
# whichever is larger (::prodera::model::Allowed). Returns a dict: entries,
# failed (entries past the bound), worst (x, y, a, b, ratio a/b and score,
# the error over the bound) and chance, the predicted chance that a correct
# table fails (::prodera::model::chance).
proc ::prodera::seed::compare {index a b} {
    lassign $index index1 index2
    foreach {name table} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $table fit] || ![dict exists $table sigma]} {
            return -code error -errorcode {PRODERA SEED} "the table of $name has no fit or sigma"
        }
    }
    set sigmas [dict get $a sigma]
    if {![llength $index1] || ![llength $index2]} {
        return -code error -errorcode {PRODERA SEED} "the table has an empty index"
    }
    if {[llength $sigmas] != [llength $index1]} {
        return -code error -errorcode {PRODERA SEED} "the table of seed set A has [llength $sigmas] rows for [llength $index1] index_1 entries"
    }
    set worst ""
    set failed 0
    set entries 0
    foreach x $index1 row $sigmas {
        if {[llength $row] != [llength $index2]} {
            return -code error -errorcode {PRODERA SEED} "the table of seed set A has a row of [llength $row] entries for [llength $index2] index_2 entries"
        }
        foreach y $index2 value $row {
            if {![::prodera::stats::finite $value] || $value <= 0} {
                return -code error -errorcode {PRODERA SEED} "seed set A gives no sigma at $x, $y: \"$value\""
            }
            set other [::prodera::model::Sigma [dict get $b fit] $x $y]
            set score [expr {abs($value - $other) / [::prodera::model::Allowed $other]}]
            incr entries
            if {$score > 1.0} {
                incr failed
            }
            if {$worst eq "" || $score > [dict get $worst score]} {
                set worst [dict create x $x y $y a $value b $other ratio [expr {$value / $other}] score $score]
            }
        }
    }
    return [dict create entries $entries failed $failed worst $worst \
        chance [::prodera::model::chance [dict get $a fit] [dict get $b fit]]]
}

# Compare every wanted table of two models of a cell
#
# Returns one dict a table: label, table, arc, kind, and either the result
# of compare or error, where either model records the table as failed or a
# comparison could not run; such a table counts as failed. A model without
# tables, a wanted table that one model lacks without recording it as failed,
# or a check that compares no table at all raises an error.
proc ::prodera::seed::check {a b kinds} {
    foreach {name model} [list "seed set A" $a "seed set B" $b] {
        if {![dict exists $model name] || ![dict exists $model tables] || ![dict exists $model failed]} {
            return -code error -errorcode {PRODERA SEED} "the model of $name lacks its name, tables or failed entry"
        }
        if {![llength [dict get $model tables]]} {
            return -code error -errorcode {PRODERA SEED} "the model of $name of [dict get $model name] holds no table"
        }
    }
    if {[dict get $a name] ne [dict get $b name]} {
        return -code error -errorcode {PRODERA SEED} "seed set A is of [dict get $a name], seed set B of [dict get $b name]"
    }
    set cell [::prodera::measure::cell [dict get $a name]]

    # Index the wanted tables of both models by kind, arc and table
    foreach {side model} [list a $a b $b] {
        set found($side) [dict create]
        set lost($side) [dict create]
        foreach table [dict get $model tables] {
            if {[wanted $table $kinds]} {
                dict set found($side) [::prodera::model::Key $table] $table
            }
        }
        foreach failed [dict get $model failed] {
            if {[wanted $failed $kinds]} {
                dict set lost($side) [::prodera::model::Key $failed] $failed
            }
        }
    }

    # Refuse a table that one model lacks and does not record as failed
    set absent {}
    foreach {side other name} {a b "seed set B" b a "seed set A"} {
        dict for {key table} $found($side) {
            if {![dict exists $found($other) $key] && ![dict exists $lost($other) $key]} {
                lappend absent "$name has no [::prodera::model::Label $cell $table]"
            }
        }
    }
    if {[llength $absent]} {
        return -code error -errorcode {PRODERA SEED} "tables missing from a seed set: [join $absent {; }]"
    }

    # Compare the tables that both models hold
    set results {}
    dict for {key table} $found(a) {
        set record [dict create label [::prodera::model::Label $cell $table] table [dict get $table table] \
            arc [dict get $table arc] kind [dict get $table kind]]
        if {[dict exists $lost(b) $key]} {
            lappend results [dict merge $record [dict create error "seed set B left it out: [dict get $lost(b) $key reason]"]]
            continue
        }
        try {
            set index [dict get $a indexes [dict get $table index]]
            lappend results [dict merge $record [compare $index $table [dict get $found(b) $key]]]
        } trap {PRODERA} {message} {
            lappend results [dict merge $record [dict create error $message]]
        }
    }

    # Refuse a model A that failed a wanted table outright
    dict for {key failed} $lost(a) {
        lappend results [dict create label [dict get $failed label] table [dict get $failed table] \
            arc [dict get $failed arc] kind [dict get $failed kind] error "seed set A left it out: [dict get $failed reason]"]
    }

    # Refuse a check that compared nothing
    set compared 0
    foreach result $results {
        if {[dict exists $result entries]} {
            incr compared
        }
    }
    if {!$compared} {
        return -code error -errorcode {PRODERA SEED} "the seed check of [dict get $a name] compared no table of kinds $kinds; wanted tables that failed first: [llength $results]"
    }
    return $results
}

# Results whose predicted chance of a false fail lies over the limit
#
# A result without a chance, one whose comparison could not run, is not
# among them; it is a miss already.
proc ::prodera::seed::over {results} {
    variable chance
    set found {}
    foreach result $results {
        if {[dict exists $result error]} {
            continue
        }
        if {![dict exists $result chance] || ![::prodera::stats::finite [dict get $result chance]]
            || [dict get $result chance] < 0 || [dict get $result chance] > 1} {
            return -code error -errorcode {PRODERA SEED} "the seed check of [dict get $result label] gives no chance between 0 and 1"
        }
        if {[dict get $result chance] > $chance} {
            lappend found $result
        }
    }
    return $found
}

# Expected number of false misses: the sum of the chances of the results compared
proc ::prodera::seed::expected {results} {
    set sum 0.0
    foreach result $results {
        if {[dict exists $result chance]} {
            set sum [expr {$sum + [dict get $result chance]}]
        }
    }
    return $sum
}

# Whether a check result is a miss
proc ::prodera::seed::missed {result} {
    return [expr {[dict exists $result error] || [dict get $result failed] > 0}]
}

package provide prodera::seed 0.1

# Provenance of generated files: the commit they name and the paths they hold

package require tcltest 2
namespace import ::tcltest::*
package require prodera::liberty

set scratch_folders {}

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-provenance]
    file delete $path
    file mkdir $path
    lappend ::scratch_folders $path
    return $path
}

# Delete the scratch folders and point the liberty package at the project
proc clean {} {
    foreach path $::scratch_folders {
        file delete -force $path
    }
    set ::scratch_folders {}
    set ::prodera::liberty::root [file dirname $::prodera_tests]
}

# Write a whole file, making its folder
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A committed repository with code, a cell, its index, a report and a
# pending list, which the liberty package takes for the project
proc repository {} {
    set root [scratch]
    foreach path {bin/prodera lib/prodera/kit.tcl decks/cell.sp cells/sg13g2_inv_1.tcl
                  cells/index/sg13g2_inv_1.typ_1p20V_25C.tcl reports/typ_1p20V_25C/sg13g2_inv_1.seed.md
                  signoff/pending README.md} {
        spill [file join $root $path] "first\n"
    }
    exec git -C $root init -q
    exec git -C $root add -A
    exec git -C $root -c user.name=prodera -c user.email=prodera@example.invalid commit -q -m first
    set ::prodera::liberty::root $root
    return $root
}

# The commit suffix after an edit of one file
proc after {root path inputs} {
    spill [file join $root $path] "edited\n"
    set named [::prodera::liberty::commit $inputs]
    exec git -C $root checkout -q -- $path
    regexp { with uncommitted changes$} $named
}

puts "provenance: commit"

test provenance-commit-1 {a clean tree names its commit alone} -body {
    set root [repository]
    list [regexp {^[0-9a-f]{12}$} [::prodera::liberty::commit]] \
        [regexp {^[0-9a-f]{12}$} [::prodera::liberty::commit {signoff/pending cells/index/sg13g2_inv_1.typ_1p20V_25C.tcl}]]
} -cleanup clean -result {1 1}

test provenance-commit-2 {changed code marks every generated file} -body {
    set root [repository]
    list [after $root lib/prodera/kit.tcl {}] [after $root bin/prodera {}] [after $root decks/cell.sp {}] \
        [after $root cells/sg13g2_inv_1.tcl {}]
} -cleanup clean -result {1 1 1 1}

test provenance-commit-3 {a changed input marks the file that read it and no other} -body {
    set root [repository]
    list [after $root signoff/pending signoff/pending] [after $root signoff/pending {}] \
        [after $root cells/index/sg13g2_inv_1.typ_1p20V_25C.tcl cells/index/sg13g2_inv_1.typ_1p20V_25C.tcl]
} -cleanup clean -result {1 0 1}

test provenance-commit-4 {the generator's own outputs never mark it} -body {
    set root [repository]
    list [after $root cells/index/sg13g2_inv_1.typ_1p20V_25C.tcl {}] \
        [after $root reports/typ_1p20V_25C/sg13g2_inv_1.seed.md signoff/pending] [after $root README.md {}]
} -cleanup clean -result {0 0 0}

test provenance-commit-5 {outside a repository the file says so} -body {
    set ::prodera::liberty::root [scratch]
    ::prodera::liberty::commit
} -cleanup clean -result {no commit}

puts "provenance: committed files"

# Lines of the committed generated files and documents that hold a pattern
proc scan_files {pattern} {
    set project [file dirname $::prodera_tests]
    set found {}
    set pending [lmap folder {reports liberty cells doc} {file join $project $folder}]
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {[file isdirectory $path]} {
            lappend pending {*}[lsort [glob -nocomplain -directory $path *]]
            continue
        }
        set channel [open $path]
        set number 0
        foreach line [split [read $channel] \n] {
            incr number
            if {[regexp -- $pattern $line]} {
                lappend found "[string range $path [string length $project]+1 end]:$number"
            }
        }
        close $channel
    }
    return $found
}

# An absolute path: a slash after a space, quote, bracket or sign, then at
# least one folder
set machine_path {(^|[][\s"'`(=,;:\{])/([A-Za-z0-9._-]+/)+[A-Za-z0-9._-]*}

test provenance-files-1 {no committed file names a path of one machine} -body {
    scan_files $machine_path
} -result {}

test provenance-files-2 {no committed generated file names a commit with uncommitted changes} -body {
    scan_files {uncommitted changes}
} -result {}

test provenance-files-3 {the pattern finds a path of one machine and leaves a ratio alone} -body {
    list [regexp $machine_path "from the run folders in `/tmp/m2/main/build/run`"] \
        [regexp $machine_path "TIMED=/usr/bin/time -a"] [regexp $machine_path "scaled by 1/sqrt(m*l*w), in ns/pF"]
} -result {1 1 0}

cleanupTests

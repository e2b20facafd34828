# Result cache tests

package require tcltest 2
namespace import ::tcltest::*
package require prodera::cache
package require prodera::char

# Remember the environment
set saved_environment {}
foreach name {PDK PDK_ROOT PRODERA_CACHE} {
    if {[info exists env($name)]} {
        dict set saved_environment $name $env($name)
    }
}
set scratch_folders {}

# Put PDK, PDK_ROOT and PRODERA_CACHE back
proc restore_environment {} {
    global env saved_environment
    foreach name {PDK PDK_ROOT PRODERA_CACHE} {
        if {[dict exists $saved_environment $name]} {
            set env($name) [dict get $saved_environment $name]
        } else {
            unset -nocomplain env($name)
        }
    }
}

# Run a script that must raise
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none "no error: $message"]
    }
    return [list [dict get $options -errorcode] $message]
}

# Make an empty scratch folder
# Cleanup deletes only folders listed here, never a path held in a variable,
# since a failed setup leaves such a variable with an older value.
proc scratch {} {
    close [file tempfile path prodera-cache]
    file delete $path
    file mkdir $path
    lappend ::scratch_folders $path
    return $path
}

# Delete the scratch folders and undo the environment
proc clean {} {
    foreach path $::scratch_folders {
        file delete -force $path
    }
    set ::scratch_folders {}
    restore_environment
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Make a run folder with a mismatch deck
proc run_folder {} {
    set folder [::prodera::ngspice::folder [file join [scratch] run]]
    spill [file join $folder deck.sp] "* cache key deck\n.lib cornerMOSlv.lib mos_tt_mismatch\n.end\n"
    return $folder
}

# Copy the kit's ngspice files and point PDK_ROOT at the copy
# Models, OSDI binaries and the start-up file are copied as plain files.
proc copy_kit {} {
    global env
    set installed [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $installed]} {
        error "installed kit $installed is missing"
    }
    set copy [scratch]
    set target [file join $copy ihp-sg13g2 libs.tech ngspice]
    file mkdir $target
    foreach name {models osdi .spiceinit} {
        file copy [file join $installed $name] [file join $target $name]
    }
    set env(PDK_ROOT) $copy
    return $copy
}

# Edit a file of the kit copy
proc edit_copy {copy relative pattern replacement} {
    set path [file join $copy ihp-sg13g2 $relative]
    set text [slurp $path]
    if {![regsub -all -line $pattern $text $replacement edited]} {
        error "pattern $pattern does not occur in $relative"
    }
    spill $path $edited
}

# Test the key of one deck
puts "cache: key"

test cache-key-1 {same deck twice gives the same key} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    set first [::prodera::cache::key $run deck.sp]
    set second [::prodera::cache::key $run deck.sp]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq $second}]
} -cleanup clean -result {1 1}

test cache-key-2 {changed deck gives another key} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    set first [::prodera::cache::key $run deck.sp]
    set deck [file join $run deck.sp]
    spill $deck [string map {".end" ".temp 125\n.end"} [slurp $deck]]
    expr {[::prodera::cache::key $run deck.sp] ne $first}
} -cleanup clean -result 1

test cache-key-6 {same deck in two run folders gives the same key} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set first [run_folder]
    set second [run_folder]
    expr {$first ne $second && [::prodera::cache::key $first deck.sp] eq [::prodera::cache::key $second deck.sp]}
} -cleanup clean -result 1

test cache-key-3 {deck opens real files of the kit copy} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_kit]
    set run [run_folder]
    set models [file join $copy ihp-sg13g2 libs.tech ngspice models]
    set outside {}
    foreach path [::prodera::cache::opened [file join $run deck.sp] [list $models]] {
        if {$path ne [file normalize [file join $run deck.sp]]
            && (![string match [file normalize $models]/* $path] || [file type $path] ne "file")} {
            lappend outside $path
        }
    }
    set outside
} -cleanup clean -result {}

test cache-key-4 {edited mismatch library misses the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_kit]
    set run [run_folder]
    set first [::prodera::cache::key $run deck.sp]
    set again [::prodera::cache::key $run deck.sp]
    edit_copy $copy libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib \
        {^(\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*)\S+} {\10.0047}
    set edited [::prodera::cache::key $run deck.sp]
    list [expr {$first eq $again}] [expr {$edited ne $first}]
} -cleanup clean -result {1 1}

test cache-key-5 {changed OSDI binary misses the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_kit]
    set run [run_folder]
    set first [::prodera::cache::key $run deck.sp]
    set channel [open [file join $copy ihp-sg13g2 libs.tech ngspice osdi psp103.osdi] a]
    fconfigure $channel -translation binary
    puts -nonewline $channel \x00
    close $channel
    expr {[::prodera::cache::key $run deck.sp] ne $first}
} -cleanup clean -result 1

# Test the list of opened files
puts "cache: opened"

test cache-opened-1 {nested model files} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    set models [dict get [::prodera::kit::paths] models]
    set names [lmap path [::prodera::cache::opened [file join $run deck.sp] [list $models]] {
        file tail $path
    }]
    lmap name {deck.sp cornerMOSlv.lib sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib
               sg13g2_moslv_parm.lib sg13g2_moslv_mod.lib} {
        expr {$name in $names}
    }
} -cleanup clean -result {1 1 1 1 1 1}

test cache-opened-2 {include of a missing file} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    spill [file join $run deck.sp] "* missing include\n.include sg13g2_nothere.spice\n.end\n"
    lassign [failure {::prodera::cache::key $run deck.sp}] code message
    list $code [string match *sg13g2_nothere.spice* $message]
} -cleanup clean -result {{PRODERA CACHE} 1}

# Test the inputs of a job beside its deck
puts "cache: job inputs"

# A copy of the cell descriptions that the char package reads instead of the project's
proc copy_cells {} {
    set copy [scratch]
    file copy [file join [file dirname $::prodera_tests] cells] [file join $copy cells]
    set ::prodera::char::root $copy
    return $copy
}

# Edit a case of the copied sg13g2_dfrbp_1 description
proc edit_cell {copy pattern replacement} {
    set path [file join $copy cells sg13g2_dfrbp_1.tcl]
    set text [slurp $path]
    if {![regsub -line $pattern $text $replacement edited]} {
        error "pattern $pattern does not occur in $path"
    }
    spill $path $edited
}

# Put the char package's project root back
proc clean_cells {} {
    set ::prodera::char::root [file dirname $::prodera_tests]
    clean
}

test cache-key-7 {edited history of a case misses the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_cells]
    set run [run_folder]
    set plan {nominal conditioning sg13g2_dfrbp_1 typ_1p20V_25C}
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    set again [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    edit_cell $copy {^(\s*clk_q_rise .*)history \{D 0\}} {\1history {D 1}}
    list [expr {$first eq $again}] [expr {[::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan] ne $first}]
} -cleanup clean_cells -result {1 1}

test cache-key-8 {edited levels of a case misses the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_cells]
    set run [run_folder]
    set plan {nominal conditioning sg13g2_dfrbp_1 typ_1p20V_25C}
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    edit_cell $copy {^(\s*clk_q_rise .*)levels \{D 1 RESET_B 1\}} {\1levels {D 1 RESET_B 0}}
    expr {[::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan] ne $first}
} -cleanup clean_cells -result 1

test cache-key-9 {other job arguments miss the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C {sample sg13g2_dfrbp_1 typ_1p20V_25C set A first 0 count 5}]
    set other [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C {sample sg13g2_dfrbp_1 typ_1p20V_25C set A first 5 count 5}]
    expr {$first ne $other}
} -cleanup clean -result 1

test cache-key-10 {a committed index of the cell is a job input} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_cells]
    set run [run_folder]
    set plan {nominal delay sg13g2_dfrbp_1 typ_1p20V_25C}
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    file mkdir [file join $copy cells index]
    spill [file join $copy cells index sg13g2_dfrbp_1.typ_1p20V_25C.tcl] "index {0.0186 2.5074}\n"
    set inputs [lmap path [::prodera::char::inputs sg13g2_dfrbp_1] {file tail $path}]
    list $inputs [expr {[::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan] ne $first}]
} -cleanup clean_cells -result {{sg13g2_dfrbp_1.tcl sg13g2_dfrbp_1.typ_1p20V_25C.tcl} 1}

test cache-key-12 {a refinement job's key leaves the index it writes out} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set copy [copy_cells]
    set run [run_folder]
    set plan {refine constraint sg13g2_dfrbp_1 typ_1p20V_25C pair 0}
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    file mkdir [file join $copy cells index]
    spill [file join $copy cells index sg13g2_dfrbp_1.typ_1p20V_25C.tcl] "index 0 1 0.0186 2.5074\n"
    set same [expr {[::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan] eq $first}]
    spill [file join $copy cells sg13g2_dfrbp_1.tcl] "[slurp [file join $copy cells sg13g2_dfrbp_1.tcl]]\n# edited\n"
    list $same [expr {[::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan] ne $first}]
} -cleanup clean_cells -result {1 1}

test cache-key-13 {an edited threshold in the corner's kit Liberty file misses the cache} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set installed [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set copy [copy_kit]
    file mkdir [file join $copy ihp-sg13g2 libs.ref sg13g2_stdcell]
    file copy $installed [file join $copy ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set run [run_folder]
    set plan {nominal delay sg13g2_dfrbp_1 typ_1p20V_25C}
    set first [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    set again [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    edit_copy $copy libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        {^(\s*input_threshold_pct_rise\s*:\s*)50;} {\145;}
    set other [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    edit_copy $copy libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        {^(\s*input_threshold_pct_rise\s*:\s*)50;} {\145;}
    set edited [::prodera::char::key $run sg13g2_dfrbp_1 typ_1p20V_25C $plan]
    list [expr {$first eq $again}] [expr {$other eq $first}] [expr {$edited ne $first}]
} -cleanup clean -result {1 1 1}

test cache-key-11 {a missing cell description fails the key} -setup {
    set env(PDK) ihp-sg13g2
} -body {
    set run [run_folder]
    lindex [failure {::prodera::char::key $run sg13g2_nothere_1 typ_1p20V_25C {}}] 0
} -cleanup clean -result {PRODERA CELL}

test cache-code-1 {the job code is the char package and all it requires} -body {
    lmap path [::prodera::cache::code] {file tail $path}
} -result {cache.tcl char.tcl deck.tcl kit.tcl measure.tcl ngspice.tcl predict.tcl search.tcl table.tcl}

test cache-code-2 {a package without a file fails} -body {
    lindex [failure {::prodera::cache::code nothere}] 0
} -result {PRODERA CACHE}

# Test the store
puts "cache: store and lookup"

test cache-store-1 {stored key is found with its files} -body {
    set env(PRODERA_CACHE) [scratch]
    set source [scratch]
    spill [file join $source results.txt] "d.a_rise.Y.delay@0.0186@0.001 = 0.0123\n"
    spill [file join $source failures.txt] ""
    set key [string repeat 3a 32]
    set stored [::prodera::cache::store $key [list [file join $source results.txt] [file join $source failures.txt]]]
    set found [::prodera::cache::lookup $key]
    list [expr {$found eq $stored}] [expr {$found eq [file join $env(PRODERA_CACHE) $key]}] \
        [lsort [lmap path [glob -directory $found *] {file tail $path}]] \
        [slurp [file join $found results.txt]] \
        [glob -nocomplain -directory $env(PRODERA_CACHE) *.partial]
} -cleanup clean -result [list 1 1 {failures.txt results.txt} "d.a_rise.Y.delay@0.0186@0.001 = 0.0123\n" {}]

test cache-store-2 {unknown key} -body {
    set env(PRODERA_CACHE) [scratch]
    ::prodera::cache::lookup [string repeat 5c 32]
} -cleanup clean -result {}

test cache-store-3 {leftover partial folder is no hit} -body {
    set env(PRODERA_CACHE) [scratch]
    set key [string repeat 7e 32]
    file mkdir [file join $env(PRODERA_CACHE) $key.12345.partial]
    ::prodera::cache::lookup $key
} -cleanup clean -result {}

cleanupTests

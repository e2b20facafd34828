# prodera package index
foreach name {kit deck ngspice cache stats fit table search predict measure char model liberty draws proof lookup seed bench} {
    package ifneeded prodera::$name 0.1 [list source [file join $dir $name.tcl]]
}

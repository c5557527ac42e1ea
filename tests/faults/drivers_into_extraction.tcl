# ============================================================================
# drivers_into_extraction.tcl  schematic drivers into the extracted array
# ============================================================================
# A fault in the trim array's drivers is planted in its schematic, while the
# sign-off simulates the array's extraction. This puts the schematic's driver
# devices in place of the extraction's, so the rest of the drawn array stays
# as extracted.
#
#   tclsh drivers_into_extraction.tcl SCHEMATIC.sp MERGED.spice

# A driver has its drain or source on a gate or on a driver's inner net.
set driver_nets {^(on[0-4]|off[0-4]|gate_cal|gate_out|true[0-4]|comp[0-4]|sel_true|sel_comp)$}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text \n
}

# Lines of subcircuit trim_array, continuations joined
proc body {path} {
    set joined {}
    foreach line [read_lines $path] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set first [lsearch -regexp $joined {(?i)^\.subckt\s+trim_array\s}]
    set last  [lsearch -regexp $joined {(?i)^\.ends}]
    if {$first < 0 || $last < $first} {
        error "$path: no subcircuit trim_array"
    }
    list [lrange $joined 0 $first] [lrange $joined $first+1 $last-1] [lrange $joined $last end]
}

proc is_driver {line} {
    global driver_nets
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![string match x* [lindex $words 0]] || [llength $words] < 6} {
        return 0
    }
    expr {[regexp $driver_nets [lindex $words 1]] || [regexp $driver_nets [lindex $words 3]]}
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh drivers_into_extraction.tcl SCHEMATIC.sp MERGED.spice"
    exit 1
}
lassign $argv schematic merged

lassign [body $schematic] - schematic_body -
lassign [body $merged] head merged_body tail
set drivers [lsearch -all -inline -not -regexp $schematic_body {^\s*\*}]
set drivers [lmap line $drivers {expr {[is_driver $line] ? $line : [continue]}}]
set kept [lmap line $merged_body {expr {[is_driver $line] ? [continue] : $line}}]
if {[llength $drivers] == 0 || [llength $kept] == [llength $merged_body]} {
    puts stderr "no driver devices found in $schematic or $merged"
    exit 1
}

set channel [open $merged w]
puts $channel [join [concat $head $kept $drivers $tail] \n]
close $channel
puts "[expr {[llength $merged_body] - [llength $kept]}] extracted drivers replaced by [llength $drivers] from $schematic"

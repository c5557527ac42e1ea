# ============================================================================
# test_implants.tcl  known answers and rejections of the implant check
# ============================================================================
set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set check  [file join $here .. scripts implants.py]
set writer [file join $here implant_case.py]
set folder [file join $here .. build test_implants]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
source [file join $here runner.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# GDS of a case from its rectangles
proc case_gds {name} {
    set gds [file join $::folder $name.gds]
    set code [catch {exec $::python $::writer [file join $::cases $name.txt] $gds 2>@1} output]
    if {$code || ![file exists $gds]} {
        error "case $name was not written: $output"
    }
    return $gds
}

# Exit status and printed lines of the check, given its arguments
proc check {args} {
    set stderr_file [file join $::folder stderr.txt]
    set code [catch {exec $::python $::check {*}$args 2>$stderr_file} output options]
    lassign [child_result "implant check" $code $output $options $stderr_file] status output errors
    list $status [split [string trim "$output\n$errors"] \n]
}

proc check_case {name} {
    check [case_gds $name]
}

proc lines_of {rule lines} {
    lsearch -all -inline -glob $lines "$rule  *"
}

proc summary {rule lines} {
    lsearch -inline -glob $lines "$rule: *"
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
proc test_clean {} {
    lassign [check_case implants_clean] status lines
    expect_equal $status 0
    expect_equal [summary psd.5a $lines] "psd.5a: no edge under 0.125 um in case"
    expect_equal [summary nsd.5a $lines] "nsd.5a: no edge under 0.125 um in case"
}

proc test_tight_left {} {
    lassign [check_case implants_tight] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list "psd.5a  0.060 um at (0.000, 0.210)"]
    expect_equal [summary psd.5a $lines] "psd.5a: 1 edge under 0.125 um in case, least 0.060 um"
    expect_equal [summary nsd.5a $lines] "nsd.5a: no edge under 0.125 um in case"
}

# 0.1 um would pass a limit of half the rule.
proc test_near_right {} {
    lassign [check_case implants_near] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list "psd.5a  0.100 um at (0.310, 0.210)"]
}

proc test_nsd {} {
    lassign [check_case implants_nsd] status lines
    expect_equal $status 1
    expect_equal [lines_of nsd.5a $lines] [list "nsd.5a  0.080 um at (0.730, 0.500)"]
    expect_equal [summary psd.5a $lines] "psd.5a: no edge under 0.125 um in case"
}

proc test_butted {} {
    lassign [check_case implants_butted] status lines
    expect_equal $status 0
}

proc test_butted_partly {} {
    lassign [check_case implants_butted_partly] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list "psd.5a  0.000 um at (0.310, 0.630)"]
    expect_equal [summary nsd.5a $lines] "nsd.5a: no edge under 0.125 um in case"
}

# A p-tap that an n-well was painted over comes out of Magic as n-tap with
# psdm round its contact, both implants over it, which breaks the rule on
# all four edges.
proc test_overlap {} {
    lassign [check_case implants_overlap] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list \
        "psd.5a  0.000 um at (0.155, 0.000)" \
        "psd.5a  0.000 um at (0.155, 0.420)" \
        "psd.5a  0.055 um at (0.000, 0.210)" \
        "psd.5a  0.055 um at (0.310, 0.210)"]
    expect_equal [summary psd.5a $lines] "psd.5a: 4 edges under 0.125 um in case, least 0.000 um"
}

proc test_worst_either_order {} {
    lassign [check_case implants_worst_first] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list \
        "psd.5a  0.050 um at (0.000, 0.210)" "psd.5a  0.100 um at (2.310, 0.210)"]
    expect_equal [summary psd.5a $lines] "psd.5a: 2 edges under 0.125 um in case, least 0.050 um"

    lassign [check_case implants_worst_last] status lines
    expect_equal $status 1
    expect_equal [lines_of psd.5a $lines] [list \
        "psd.5a  0.050 um at (2.310, 0.210)" "psd.5a  0.100 um at (0.000, 0.210)"]
    expect_equal [summary psd.5a $lines] "psd.5a: 2 edges under 0.125 um in case, least 0.050 um"
}

proc test_bare_active {} {
    lassign [check_case implants_bare] status lines
    expect_equal $status 1
    expect_equal [lsearch -inline -glob $lines "implant *"] "implant  none over active at (0.365, 0.500)"
}

# The trim array drawn from a copy with the planted pocket-tap fault
proc test_planted_pocket_taps {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic can't draw the trim array"
    }
    set copy [file join $::folder planted]
    file mkdir [file join $copy layout]
    file copy -force [file join $::here .. layout trim_array.tcl] [file join $copy layout]
    exec patch -s -p1 -d $copy < [file join $::here faults pocket_taps_before_wells.patch]

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set gds [file join $copy layout trim_array.gds]
    catch {exec sh -c "cd '[file join $copy layout]' && magic -dnull -noconsole -rcfile '$rcfile' trim_array.tcl > magic.log 2>&1 < /dev/null"}
    if {![file exists $gds]} {
        error "Magic wrote no GDS from the planted copy"
    }

    lassign [check $gds] status lines
    expect_equal $status 1
    expect_equal [summary psd.5a $lines] "psd.5a: 24 edges under 0.125 um in trim_array, least 0.000 um"
}

# ----------------------------------------------------------------------------
# Rejections
# ----------------------------------------------------------------------------
proc test_no_active {} {
    lassign [check_case implants_no_active] status lines
    expect_equal $status 2
    expect_equal [lindex $lines 0] "implants: [file join $::folder implants_no_active.gds]: no diffusion or tap in case"
}

proc test_missing_file {} {
    set gds [file join $::folder none.gds]
    lassign [check $gds] status lines
    expect_equal $status 2
    expect_equal [string match "implants: $gds: Unable to open file*" [lindex $lines 0]] 1
}

proc test_garbled_file {} {
    set gds [case_gds implants_clean]
    set channel [open $gds rb]
    set bytes [read $channel]
    close $channel
    set cut [file join $::folder truncated.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    lassign [check $cut] status lines
    expect_equal $status 2
    expect_equal [string match "implants: $cut: *" [lindex $lines 0]] 1

    lassign [check [file join $::cases empty.txt]] status lines
    expect_equal $status 2
    expect_equal [string match "implants: *empty.txt: Stream has unknown format*" [lindex $lines 0]] 1
}

proc test_no_layout_given {} {
    lassign [check] status lines
    expect_equal $status 2
    expect_equal $lines [list "implants: usage: implants.py GDS"]
}

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
run_tests

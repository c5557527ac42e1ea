# ============================================================================
# test_signoff_all.tcl  tests of the side-by-side sign-off runs
# ============================================================================
set here   [file dirname [file normalize [info script]]]
set script [file join $here .. scripts signoff_all.tcl]
set fake   [file join $here cases signoff_all]
source [file join $here runner.tcl]

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------
# A scratch project whose configurations tell the stand-in signoff what to do
proc project {configs} {
    set folder [file join [file dirname $::here] build test_signoff_all [incr ::project_count]]
    file delete -force $folder
    file mkdir [file join $folder signoff]
    foreach {name settings} $configs {
        set channel [open [file join $folder signoff $name.toml] w]
        puts $channel "# fake: $settings"
        close $channel
    }
    set channel [open [file join $folder signoff $name.limits.toml] w]
    close $channel
    return $folder
}

proc run_all {folder args} {
    set path "$::fake:$::env(PATH)"
    set code [catch {
        exec env PATH=$path sh -c "cd '$folder' && tclsh '$::script' build $args" 2>@1
    } output]
    return [list $code $output]
}

proc trace {folder} {
    set channel [open [file join $folder trace] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

set fast   "spec_after=0 end_after=0 spec=yes code=0"
set first  "spec_after=1 end_after=3 spec=yes code=0"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
proc test_others_start_after_first_spec {} {
    set folder [project [list top $::first block $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    expect_equal $code 0
    set events [trace $folder]
    expect_equal [lindex $events 0] "start top -j 8"
    expect_equal [lindex $events 1] "spec top"
    expect_equal [lindex $events 2] "start block -j 3"
    expect_equal [lindex $events end] "end top"
}

proc test_early_starts_with_first {} {
    set folder [project [list top $::first block $::fast late $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/late.toml:4 signoff/block.toml:2:early] code output
    expect_equal $code 0
    set events [trace $folder]
    set spec  [lsearch -exact $events "spec top"]
    set block [lsearch -exact $events "start block -j 2"]
    set late  [lsearch -exact $events "start late -j 4"]
    if {$block < 0 || $block > $spec || $late < $spec} {
        error "wrong start order: $events"
    }
}

proc test_logs_printed_in_order {} {
    set folder [project [list top $::first block $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    set top   [string first "SIGNOFF PASS top" $output]
    set block [string first "SIGNOFF PASS block" $output]
    if {$top < 0 || $block < 0 || $top > $block} {
        error "verdicts out of order: $output"
    }
}

# Each log is headed by its run's CPU time, a whole number of seconds
proc test_cpu_seconds_printed {} {
    set folder [project [list top $::first block $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    foreach name {top block} {
        if {![regexp -line "^signoff_$name: \\d+ CPU seconds\$" $output]} {
            error "no CPU time for $name: $output"
        }
    }
}

proc test_failed_block_fails {} {
    set folder [project [list top $::fast block "spec_after=0 end_after=0 spec=yes code=1"]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    expect_equal $code 1
}

proc test_failed_first_fails {} {
    set folder [project [list top "spec_after=0 end_after=0 spec=yes code=1" block $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    expect_equal $code 1
}

# A first run that ends without a spec line still lets the others run.
proc test_first_without_spec_line {} {
    set folder [project [list top "spec_after=0 end_after=0 spec=no code=1" block $::fast]]
    lassign [run_all $folder signoff/top.toml:8 signoff/block.toml:3] code output
    expect_equal $code 1
    expect_equal [lindex [trace $folder] end] "end block"
}

proc test_unnamed_configuration_fails {} {
    set folder [project [list top $::fast block $::fast]]
    lassign [run_all $folder signoff/top.toml:8] code output
    expect_equal $code 1
    if {![string match "*signoff/block.toml must be named once*" $output]} {
        error "unexpected output: $output"
    }
}

proc test_garbled_entry_fails {} {
    set folder [project [list top $::fast]]
    lassign [run_all $folder signoff/top.toml] code output
    expect_equal $code 1
    if {![string match "*is not CONFIG:JOBS or CONFIG:JOBS:early*" $output]} {
        error "unexpected output: $output"
    }
}

proc test_missing_signoff_fails {} {
    set folder [project [list top $::fast]]
    set code [catch {
        exec env PATH=/usr/bin:/bin sh -c "cd '$folder' && [info nameofexecutable] '$::script' build signoff/top.toml:8" 2>@1
    } output]
    expect_equal $code 1
}

set project_count 0
run_tests

# ============================================================================
# signoff_all.tcl  every configuration's sign-off, side by side
# ============================================================================
# tclsh scripts/signoff_all.tcl BUILD FIRST:JOBS CONFIG:JOBS[:early] ...
#
# FIRST starts at once, and so does every configuration marked early. The
# others start once FIRST's spec check has ended, on the cores that its fault
# runs leave idle. Each log is printed whole once every run has ended, in the
# order given.

lassign $argv build
set entries [lrange $argv 1 end]
if {$build eq "" || [llength $entries] < 1} {
    puts stderr "usage: tclsh scripts/signoff_all.tcl BUILD FIRST:JOBS CONFIG:JOBS\[:early\] ..."
    exit 2
}

# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
# A configuration left off the command line would go unsigned, so every one
# in signoff/ must be named exactly once.
set named {}
foreach entry $entries {
    if {![regexp {^(.+\.toml):([0-9]+)(:early)?$} $entry -> config jobs early] || $jobs < 1} {
        puts stderr "signoff_all: $entry is not CONFIG:JOBS or CONFIG:JOBS:early"
        exit 2
    }
    if {![file isfile $config]} {
        puts stderr "signoff_all: there is no $config"
        exit 2
    }
    lappend named $config
}
foreach config [glob -nocomplain signoff/*.toml] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    if {[llength [lsearch -all -exact $named $config]] != 1} {
        puts stderr "signoff_all: $config must be named once"
        exit 2
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
file mkdir $build

proc start {entry} {
    global build
    regexp {^(.+\.toml):([0-9]+)} $entry -> config jobs
    set log [file normalize [file join $build signoff_[file rootname [file tail $config]].log]]
    file delete -force $log $log.status $log.times
    # A pipeline rather than exec &, so that closing it waits for the run and
    # its CPU time counts towards this script's. The shell's times gives the
    # run's own CPU time, which it writes before the status that ends the wait.
    set ::pipes($log) [open "|sh -c {signoff run -j $jobs $config > '$log' 2>&1; code=\$?; times > '$log.times'; echo \$code > '$log.status'}" r]
    puts "signoff run -j $jobs $config started at [clock format [clock seconds] -format %T]"
    flush stdout
    return $log
}

proc ended {log} {
    return [expr {[file exists $log.status] && [file size $log.status] > 0}]
}

proc spec_ended {log} {
    if {![file exists $log]} {
        return 0
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [regexp -line {^[A-Z]+ +spec } $text]
}

set logs {}
foreach entry $entries {
    if {$entry eq [lindex $entries 0] || [string match *:early $entry]} {
        dict set logs $entry [start $entry]
    }
}
set first [dict get $logs [lindex $entries 0]]
while {![ended $first] && ![spec_ended $first]} {
    after 2000
}
foreach entry $entries {
    if {![dict exists $logs $entry]} {
        dict set logs $entry [start $entry]
    }
}
set logs [lmap entry $entries {dict get $logs $entry}]
foreach log $logs {
    while {![ended $log]} {
        after 2000
    }
    catch {close $pipes($log)}
}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
# CPU seconds of a run, from the children's line of the shell's times
proc cpu_seconds {log} {
    if {[catch {open $log.times r} channel]} {
        return "unknown"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines end] -> um us sm ss]} {
        return "unknown"
    }
    format %.0f [expr {60 * $um + $us + 60 * $sm + $ss}]
}

set status 0
foreach log $logs {
    puts "[file rootname [file tail $log]]: [cpu_seconds $log] CPU seconds"
    set channel [open $log r]
    puts -nonewline [read $channel]
    close $channel
    set channel [open $log.status r]
    set code [string trim [read $channel]]
    close $channel
    if {$code ne "0"} {
        set status 1
    }
}
exit $status

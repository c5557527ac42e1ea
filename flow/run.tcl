# ============================================================================
# run.tcl  sequencer through the stock ORFS flow, then its figures
# ============================================================================
source [file join [file dirname [file normalize [info script]]] reports.tcl]

cd [file normalize [file join [file dirname [info script]] ..]]

# A sign-off run keeps the flow in its own folder, and a run from make in
# build/flow.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set build build/flow
}
set results $build/results/sky130hd/sequencer/base
set logs    $build/logs/sky130hd/sequencer/base
set timing  $build/timing

# CI shares its cores with the simulations
set threads 2

# Slow Liberty with maximum RC and fast Liberty with minimum RC, as in the
# flow's CORNERS (flow/config.mk)
set corners {
    slow {sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre}
    fast {sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre}
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
proc run_step {name log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file isfile $log]} {
            set channel [open $log r]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-19 end] \n]
        }
        error "$name failed, see $log ($message)"
    }
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

measure::run {
    set flow_home [need_env FLOW_HOME]
    set pdk_root  [need_env PDK_ROOT]
    set liberty_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set rules_dir   $pdk_root/sky130A/libs.tech/openlane

    # The flow's make must not inherit the flags and jobs of a calling make
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    # ------------------------------------------------------------------------
    # Flow
    # ------------------------------------------------------------------------
    # Every run starts from an empty folder, so that make skips no step as
    # up to date after a change to the configuration.
    file delete -force $build
    file mkdir $build

    # Qt, which draws the flow's images, would otherwise make its runtime
    # folder in /tmp
    file mkdir $build/runtime
    file attributes $build/runtime -permissions 0700
    set ::env(XDG_RUNTIME_DIR) [file normalize $build/runtime]

    run_step flow $build/flow.log make -f $flow_home/Makefile \
        DESIGN_CONFIG=flow/config.mk WORK_HOME=$build FLOW_VARIANT=base \
        NUM_CORES=$threads finish

    measure::emit route_violations [flow::route_violations $logs/5_2_route.log]

    # ------------------------------------------------------------------------
    # Timing, one corner a session
    # ------------------------------------------------------------------------
    file mkdir $timing
    set reports {}
    dict for {corner views} $corners {
        lassign $views liberty rules
        set ::env(TIMING_LIBERTY) $liberty_dir/$liberty
        set ::env(TIMING_RULES)   $rules_dir/$rules
        set ::env(TIMING_ODB)     $results/6_final.odb
        set ::env(TIMING_SDC)     flow/sequencer.sdc
        set ::env(TIMING_SPEF)    $timing/$corner.spef
        set ::env(TIMING_REPORT)  $timing/$corner.rpt
        run_step "$corner timing" $timing/$corner.log \
            openroad -no_init -exit -threads $threads flow/timing.tcl
        lappend reports $timing/$corner.rpt
    }

    set worst [flow::worst_slacks $reports]
    measure::emit setup_slack_ns [dict get $worst setup]
    measure::emit hold_slack_ns  [dict get $worst hold]
}

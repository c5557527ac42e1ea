# ============================================================================
# trim_array.tcl  layout of one branch's trim array
# ============================================================================
load trim_array
set pitch  2.29
set width  [expr {0.65 + 66 * $pitch}]
set left   -9.35
set tracks [dict create]
set straps [dict create]

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
proc r {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] { format %.3fum $value }]
    paint $layer
}

proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name guard 0 {*}$args
}

# Metal1 from y to a via on a track
proc hit {net x y track} {
    global tracks
    r m1 [expr {$x - 0.13}] [expr {min($y, $track - 0.18)}] [expr {$x + 0.13}] [expr {max($y, $track + 0.18)}]
    r via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
    dict lappend tracks "$net $track" $x
}

# Metal3 across several tracks
proc jump {net x heights} {
    global tracks
    foreach y $heights {
        r m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        r m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
        r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        dict lappend tracks "$net $y" $x
    }
    r m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$heights] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$heights]
}

proc tap {kind x0 y0 x1 y1 {metal 1}} {
    r ${kind}sd $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set cut [list [expr {$x0 + 0.2}] [expr {$y0 + 0.125}] [expr {$x1 - 0.2}] [expr {$y1 - 0.125}]]
        set grow {0.08 0 0.06 0.065}
    } else {
        set cut [list [expr {$x0 + 0.125}] [expr {$y0 + 0.2}] [expr {$x1 - 0.125}] [expr {$y1 - 0.2}]]
        set grow {0 0.08 0.065 0.06}
    }
    lassign $cut a b c d
    lassign $grow li_x li_y metal_x metal_y
    r li [expr {$a - $li_x}] [expr {$b - $li_y}] [expr {$c + $li_x}] [expr {$d + $li_y}]
    if {$metal} {
        r m1 [expr {$a - $metal_x}] [expr {$b - $metal_y}] [expr {$c + $metal_x}] [expr {$d + $metal_y}]
    }
    r ${kind}sc {*}$cut
    if {$metal} { r mcon {*}$cut }
}

proc column {index} { global pitch; expr {0.325 + $pitch * $index} }
proc gate_left {index} { global pitch; expr {0.49 + $pitch * $index} }
proc gate_right {index} { global pitch; expr {2.45 + $pitch * $index} }

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------
# Each slot holds two strings back to back (vdd a b c d src d c b a vdd), so
# every series position of a slot has its centroid at the slot's centre. The
# slots of a bit are point-symmetric about the array's centre, and X is a
# dummy slot.
set plan {
    {4 4 4 4 4 4 4 4}
    {4 4 4 4 4 4 4 4}
    {3 3 3 3 3 3 3 3}
    {X 2 1 2 0 2 1 2}
    {2 1 2 0 2 1 2 X}
    {3 3 3 3 3 3 3 3}
    {4 4 4 4 4 4 4 4}
    {4 4 4 4 4 4 4 4}
}
set roles {vdd a b c src c b a vdd}
set gap 0.6

# The rows of a pair face each other across their tracks, so the lower row
# takes its gate contacts below and the upper row above.
device dummy_low pfet_01v8 0 0 w 2 l 2 nf 66 topc 0 botc 1
set top 2.81
set bias_vias {}
for {set pair 0} {$pair < 4} {incr pair} {
    set low [expr {$top + $gap}]

    # Well taps between the pairs keep every finger within the 15 um that
    # latch-up allows. They run on local interconnect under the gate bars.
    if {$pair > 0} {
        tap n $left [expr {$top + 0.49}] [expr {$width + 0.92}] [expr {$top + 0.91}] 0
        set low [expr {$top + 1.4}]
    }
    set bits {}
    foreach row {0 1} {
        set used [lsort -unique -decreasing [lsearch -all -inline -not [lindex $plan [expr {2 * $pair + $row}]] X]]
        set nets {}
        foreach bit $used { lappend nets s${bit}a s${bit}b s${bit}c src$bit }
        lappend bits $nets
    }
    set count_low [llength [lindex $bits 0]]
    set count_high [llength [lindex $bits 1]]
    set power [expr {max($low + 2.87, $low + 1.08 + 0.4 * $count_low)}]
    set high [expr {max($power + 0.06, $power + 0.8 + 0.4 * ($count_high - 1) - 2.13)}]
    set high [expr {round($high * 200) / 200.0}]
    device row_[expr {2 * $pair}] pfet_01v8 0 $low w 2 l 2 nf 66 topc 0 botc 1
    device row_[expr {2 * $pair + 1}] pfet_01v8 0 $high w 2 l 2 nf 66 topc 1 botc 0

    foreach row {0 1} {
        set slots [lindex $plan [expr {2 * $pair + $row}]]
        set nets [lindex $bits $row]
        if {$row == 0} {
            set strip [expr {$low + 1.5}]; set pads [list [expr {$low + 0.065}] [expr {$low + 0.295}]]
            set inner [list [expr {$low + 0.065}] [expr {$low + 0.5}]]
        } else {
            set strip [expr {$high + 1.3}]; set pads [list [expr {$high + 2.515}] [expr {$high + 2.745}]]
            set inner [list [expr {$high + 2.31}] [expr {$high + 2.745}]]
        }
        lassign $pads pad_low pad_high
        lassign $inner inner_low inner_high

        # Edge dummies tie their gates to their outer contacts
        r m1 0.21 $inner_low 0.49 $inner_high
        r m1 [gate_right 65] $inner_low [expr {0.44 + $pitch * 66}] $inner_high

        set first 1
        set last 64
        for {set slot 0} {$slot < 8} {incr slot} {
            set bit [lindex $slots $slot]
            set base [expr {1 + 8 * $slot}]
            if {$bit eq "X"} {
                r m1 [gate_left $base] $pad_low [gate_right [expr {$base + 7}]] $pad_high
                if {$slot == 0} { set first 9 } else { set last 56 }
            }
            for {set offset 1} {$offset < 8} {incr offset} {
                set x [column [expr {$base + $offset}]]
                if {$bit eq "X"} {
                    r m1 [expr {$x - 0.115}] $inner_low [expr {$x + 0.115}] $inner_high
                    hit vdd $x $strip $power
                    continue
                }
                set net s$bit[lindex $roles $offset]
                if {[lindex $roles $offset] eq "src"} { set net src$bit }
                set index [lsearch $nets $net]
                if {$row == 0} {
                    hit $net $x $strip [expr {$power - 0.8 - 0.4 * $index}]
                } else {
                    hit $net $x $strip [expr {$power + 0.8 + 0.4 * $index}]
                }
            }
        }
        r m1 [gate_left $first] $pad_low [gate_right $last] $pad_high
        lappend runs [list $first $last $pad_low $pad_high]
    }

    # Supply columns run through from one row to the other
    foreach index {0 1 9 17 25 33 41 49 57 65 66} {
        set x [column $index]
        r m1 [expr {$x - 0.115}] [expr {$low + 2.5}] [expr {$x + 0.115}] [expr {$high + 0.31}]
        hit vdd $x [expr {$low + 2.5}] $power
    }
    set top [expr {$high + 2.81}]
}
device dummy_high pfet_01v8 0 [expr {$top + $gap}] w 2 l 2 nf 66 topc 1 botc 0
set ceiling [expr {$top + $gap + 2.81}]

# Gate bars, facing ones joined
lassign [lindex $runs 0] first last pad_low pad_high
r m1 [gate_left $first] [expr {$pad_low - 0.31}] [gate_right $last] $pad_high
lappend bias_vias [list [expr {[gate_left $first] + 0.2}] [expr {$pad_low - 0.04}]]
for {set index 1} {$index < 7} {incr index 2} {
    lassign [lindex $runs $index] first_a last_a low_a
    lassign [lindex $runs [expr {$index + 1}]] first_b last_b - high_b
    set first [expr {max($first_a, $first_b)}]
    set last [expr {min($last_a, $last_b)}]
    r m1 [gate_left $first] $low_a [gate_right $last] $high_b
    lappend bias_vias [list [expr {[gate_left $first] + 0.2}] [expr {($low_a + $high_b) / 2}]]
}
lassign [lindex $runs 7] first last pad_low pad_high
r m1 [gate_left $first] $pad_low [gate_right $last] [expr {$pad_high + 0.31}]
lappend bias_vias [list [expr {[gate_left $first] + 0.2}] [expr {$pad_high + 0.04}]]

# ----------------------------------------------------------------------------
# Straps, well taps and supply plates
# ----------------------------------------------------------------------------
set inner_nets {s4a s4b s4c s3a s3b s3c s2a s2b s2c s1a s1b s1c s0a s0b s0c pbias}
foreach net $inner_nets {
    dict set straps $net [expr {-0.8 - 0.5 * [lsearch $inner_nets $net]}]
}
foreach bit {0 1 2 3 4} {
    dict set straps src$bit [expr {$width + 1.5 + 0.5 * $bit}]
}
dict set straps vdd [expr {$left + 0.26}]
foreach via $bias_vias {
    lassign $via x y
    hit pbias $x $y $y
}

tap n $left -1.0 [expr {$width + 0.97}] -0.58
tap n $left [expr {$ceiling + 0.6}] [expr {$width + 0.97}] [expr {$ceiling + 1.02}]
tap n $left -1.0 [expr {$left + 0.52}] [expr {$ceiling + 1.02}]
tap n [expr {$width + 0.5}] -1.0 [expr {$width + 0.92}] [expr {$ceiling + 1.02}]
r m1 $left -1.0 [expr {$width - 0.21}] 2.5
r m1 $left [expr {$top + $gap + 0.31}] [expr {$width - 0.21}] [expr {$ceiling + 1.02}]

# ----------------------------------------------------------------------------
# Cascodes, steering, drivers and select
# ----------------------------------------------------------------------------
# Rows of tracks above the PMOS (drains), between the rows (gates) and below
# the NMOS (drains). Local nets of different slices share a row.
set prow -9.0
set nrow [expr {$prow - 6.4}]
set supply_top -0.8
set ground [expr {$nrow - 2.9}]
proc row {channel net} {
    global prow nrow
    regsub {[0-4]$} $net {} kind
    set digit [string index $net end]
    switch $channel {
        upper {
            set index [dict get {tail 0 on 1 selb 1 off 2 base 3 dump 4 out 5 cal 6 src 7} $kind]
            if {$kind eq "src"} { incr index $digit }
            return [expr {$prow + 1.95 + 0.5 * $index}]
        }
        middle {
            set index [dict get {pcasc 0 sel 1 on 2 selb 2 off 3 code 4} $kind]
            if {$kind eq "code"} { incr index $digit }
            return [expr {$prow - 0.45 - 0.5 * $index}]
        }
        lower {
            set index [dict get {on 0 selb 0 off 1 base 2 out 3 cal 4} $kind]
            return [expr {$nrow - 0.32 - 0.5 * $index}]
        }
    }
}

# PMOS over NMOS with their gates on one column
proc stack {name x width gate above below} {
    global prow nrow supply_top ground
    device p$name pfet_01v8 $x $prow w $width l 0.15 nf 1 topc 0 botc 1
    device n$name nfet_01v8 [expr {$x + 0.18}] $nrow w $width l 0.15 nf 1 topc 1 botc 0
    set pad [expr {$width > 0.5 ? 1.29 : 0.71}]
    r m1 [expr {$x + 0.4}] [expr {$nrow + $pad}] [expr {$x + 0.69}] [expr {$prow + 0.295}]
    hit $gate [expr {$x + 0.545}] [expr {$prow + 0.1}] [row middle $gate]
    foreach up $above down $below offset {0.325 0.765} {
        set column [expr {$x + $offset}]
        if {$up eq "vdd"} {
            r m1 [expr {$column - 0.115}] [expr {$prow + 0.7}] [expr {$column + 0.115}] $supply_top
        } else {
            hit $up $column [expr {$prow + 0.7}] [row upper $up]
        }
        if {$down eq "vss"} {
            r m1 [expr {$column - 0.115}] $ground [expr {$column + 0.115}] [expr {$nrow + 0.3}]
        } else {
            hit $down $column [expr {$nrow + 0.3}] [row lower $down]
        }
    }
}

# Select
stack sel_inverter 0 0.42 sel {vdd selb} {vss selb}
stack sel_out 2.0 1 sel {base out} {base cal}
stack sel_cal 4.0 1 selb {base cal} {base out}
jump selb 6.0 [list [row upper selb] [row middle selb] [row lower selb]]
foreach net {base out cal} x {6.8 7.6 8.4} {
    jump $net $x [list [row upper $net] [row lower $net]]
}

# Bit slices
set x 10.0
for {set bit 0} {$bit < 5} {incr bit} {
    set fingers [expr {1 << $bit}]
    device cascode$bit pfet_01v8 $x $prow w 1 l 1 nf $fingers topc 0 botc 1
    for {set index 0} {$index <= $fingers} {incr index} {
        set net [expr {$index % 2 ? "tail$bit" : "src$bit"}]
        hit $net [expr {$x + 0.325 + 1.29 * $index}] [expr {$prow + 1.0}] [row upper $net]
    }
    r m1 [expr {$x + 0.49}] [expr {$prow + 0.065}] [expr {$x + 0.45 + 1.29 * $fingers}] [expr {$prow + 0.295}]
    hit pcasc [expr {$x + 0.97}] [expr {$prow + 0.18}] [row middle pcasc]

    set x [expr {$x + 0.65 + 1.29 * $fingers + 0.5}]
    device steer$bit pfet_01v8 $x $prow w 0.42 l 0.5 nf 2 topc 0 botc 1
    foreach net [list base tail$bit dump] offset {0.325 1.115 1.905} {
        hit $net [expr {$x + $offset}] [expr {$prow + 0.7}] [row upper $net]
    }
    hit on$bit [expr {$x + 0.72}] [expr {$prow + 0.18}] [row middle on$bit]
    hit off$bit [expr {$x + 1.51}] [expr {$prow + 0.18}] [row middle off$bit]

    set x [expr {$x + 2.83}]
    stack code$bit $x 0.42 code$bit [list vdd on$bit] [list vss on$bit]
    set x [expr {$x + 1.69}]
    stack on$bit $x 0.42 on$bit [list vdd off$bit] [list vss off$bit]
    set x [expr {$x + 1.59}]
    jump on$bit $x [list [row upper on$bit] [row middle on$bit] [row lower on$bit]]
    set x [expr {$x + 0.7}]
    jump off$bit $x [list [row upper off$bit] [row middle off$bit] [row lower off$bit]]
    set x [expr {$x + 0.8}]
}
set right $x

# ----------------------------------------------------------------------------
# Tracks, straps, wells and ports
# ----------------------------------------------------------------------------
foreach net {base dump out cal} {
    dict lappend tracks "$net [row upper $net]" $left
}
foreach net {pcasc sel code0 code1 code2 code3 code4} {
    dict lappend tracks "$net [row middle $net]" $left
}
set ends [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    if {[dict exists $straps $net]} {
        set x [dict get $straps $net]
        r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend xs $x
        dict lappend ends $net $y
    }
    r m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
}
dict for {net ys} $ends {
    if {$net eq "vdd"} continue
    set x [dict get $straps $net]
    r m1 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

r nwell [expr {$left - 0.2}] $prow [expr {$width + 1.2}] [expr {$ceiling + 1.25}]
tap p $left [expr {$ground - 0.21}] $right [expr {$ground + 0.21}]

proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port vdd metal1 [expr {$left + 0.26}] 10
port vss metal1 [expr {$left + 0.5}] $ground
port pbias metal1 [dict get $straps pbias] [lindex [dict get $ends pbias] 0]
foreach net {base dump out cal} {
    port $net metal2 [expr {$left + 0.1}] [row upper $net]
}
foreach net {pcasc sel code0 code1 code2 code3 code4} {
    port $net metal2 [expr {$left + 0.1}] [row middle $net]
}

gds write trim_array
quit -noprompt

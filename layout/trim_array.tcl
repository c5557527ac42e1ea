# ============================================================================
# trim_array.tcl  layout of one branch's trim array
# ============================================================================

set pitch  2.29
set length 2.0
set width  2.0

# Bit of every unit row from the bottom. A slot is two strings back to back
# (vdd a b c tail c b a vdd), so each series position of a slot has its
# centroid at the slot's centre. Whole rows of one bit sit in pairs about the
# centre, and the two centre rows carry bits 1 and 0 between dummy fingers,
# which makes every bit point-symmetric about the array's centre.
set bits  {4 3 4 4 3 4 2 M M 2 4 3 4 4 3 4}
set mixed {1 0 1}

# Gaps between rows, the dummy rows included. Rows facing across a 0.64 um
# gap share their gate contacts, 0.95 um gaps hold an n-tap, and 0.56 um
# gaps a local interconnect rail that joins the sources of both rows. The
# two 1.8 um gaps also carry the tracks of bit 0, and the outer 0.83 um gaps
# keep the dummy rows' gates apart from the pbias contacts.
set regions {0.83 0.56 0.64 0.95 0.64 0.56 0.64 1.8 0.64 1.8 0.64 0.56 0.64 0.95 0.64 0.56 0.83}

# Strap column (gate index) of every net of the array
set columns {
    tail4 8  tail3 14 tail2 17 tail1 20 tail0 21  pbias 16
    s4a 24   s4b 26   s4c 28   s3a 10   s3b 11    s3c 12
    s2a 18   s2b 19   s2c 22   s1a 23   s1b 25    s1c 27
    s0a 29   s0b 30   s0c 31
}

# ----------------------------------------------------------------------------
# Drawing helpers (um)
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# Contacts with their wider enclosure along the wire that they join
proc mcon {x y {along v}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lassign [expr {$along eq "h" ? {0.145 0.115} : {0.115 0.145}}] dx dy
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Local interconnect up to the metal 3 supply plate
proc supply {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc device {name type args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
    select cell $name
    set cell [instance list celldef]
    delete
    return $cell
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc wire {layer x1 y1 x2 y2 {half 0.115}} {
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# A wire of several straight runs, square at its corners
proc path {layer half args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
set count  [expr {[llength $bits] + 2}]
set bottoms {0.0}
foreach region $regions {
    lappend bottoms [expr {[lindex $bottoms end] + $width + $region}]
}
set top    [expr {[lindex $bottoms end] + $width}]
set centre [expr {$top / 2}]
set ceiling [expr {$top + 0.6}]

# The bottom dummy row and the odd rows take their gate contacts below, the
# others above.
proc side {row} {
    global count
    if {$row == $count - 1} { return up }
    return [expr {$row % 2 || $row == 0 ? "down" : "up"}]
}

proc terminal_x {t} { global pitch; expr {($t - 17) * $pitch} }
proc gate_x {g} { global pitch; expr {($g - 16.5) * $pitch} }

# Net of every terminal of a row, and its active gates
proc row_nets {row} {
    global bits mixed count
    set nets [lrepeat 35 vdd]
    if {$row == 0 || $row == $count - 1} {
        return [list $nets {}]
    }
    set kind [lindex $bits [expr {$row - 1}]]
    if {$kind eq "M"} {
        set slots $mixed
        set start 5
    } else {
        set slots [lrepeat 4 $kind]
        set start 1
    }
    foreach bit $slots {
        foreach offset {1 2 3 4 5 6 7} role {a b c tail c b a} {
            set net [expr {$role eq "tail" ? "tail$bit" : "s$bit$role"}]
            lset nets [expr {$start + $offset}] $net
        }
        incr start 8
    }
    set first [expr {$kind eq "M" ? 5 : 1}]
    return [list $nets [list $first [expr {33 - $first}]]]
}

# Track of a net in a row. Bit 0's tracks in the centre rows lie in the
# wide gap on the rows' source side. Tails take the track furthest from the
# array's edge.
proc track_y {row net} {
    global bottoms width bits
    set low [lindex $bottoms $row]
    set role [string index $net end]
    if {[string match tail* $net]} { set role t }
    set index [lsearch {a b c t} $role]
    if {[regexp {^(s0|tail0)} $net]} {
        set offset [expr {0.25 + 0.4 * $index}]
        if {[side $row] eq "up"} {
            return [expr {$low - $offset}]
        }
        return [expr {$low + $width + $offset}]
    }
    if {$row > [llength $bits] / 2} {
        set index [expr {3 - $index}]
    }
    return [expr {$low + 0.25 + 0.5 * $index}]
}

# ----------------------------------------------------------------------------
# Centroid check
# ----------------------------------------------------------------------------
# Every finger of every series device, weighted alike, must centre on the
# array's centre.
set sums [dict create]
for {set row 1} {$row < $count - 1} {incr row} {
    lassign [row_nets $row] nets
    set y [expr {[lindex $bottoms $row] + $width / 2 - $centre}]
    for {set g 0} {$g < 34} {incr g} {
        set pair [list [lindex $nets $g] [lindex $nets [expr {$g + 1}]]]
        if {$pair eq {vdd vdd}} continue
        set device [lsort $pair]
        dict lappend sums $device [list [gate_x $g] $y]
    }
}
dict for {device points} $sums {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    if {abs($sx / $n) > 1e-6 || abs($sy / $n) > 1e-6} {
        error "device between $device: centroid ([expr {$sx / $n}], [expr {$sy / $n}]) um off the centre"
    }
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
load trim_array
set row_up   [device row_up   pfet_01v8 w $width l $length nf 34 topc 1 botc 0]
set row_down [device row_down pfet_01v8 w $width l $length nf 34 topc 0 botc 1]

# The generator puts the diffusion 0.18 um off the cell origin, away from
# the gate contacts.
for {set row 0} {$row < $count} {incr row} {
    set low [lindex $bottoms $row]
    if {[side $row] eq "up"} {
        place $row_up 0 [expr {$low + 1.18}]
    } else {
        place $row_down 0 [expr {$low + 0.82}]
    }
}

set edge   [expr {17 * $pitch + 0.145}]
set stack  [expr {$edge + 0.825}]
set tracks [dict create]
set straps [dict create]

# Inner nodes and tails onto their tracks
for {set row 1} {$row < $count - 1} {incr row} {
    set low [lindex $bottoms $row]
    lassign [row_nets $row] nets
    for {set t 0} {$t <= 34} {incr t} {
        set net [lindex $nets $t]
        if {$net eq "vdd"} continue
        set x [terminal_x $t]
        set y [track_y $row $net]
        if {$y < $low || $y > $low + $width} {
            set end [expr {$y < $low ? $low : $low + $width}]
            wire m1 $x $y $x $end
        }
        via1 $x $y
        dict lappend tracks "$net $y" $x
        dict lappend straps $net $y
    }
}

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------
proc pad_y {row} {
    global bottoms width
    if {[side $row] eq "up"} {
        return [expr {[lindex $bottoms $row] + $width + 0.32}]
    }
    return [expr {[lindex $bottoms $row] - 0.32}]
}

# Active pads are joined in one bar by filling the 0.29 um gaps between
# them. A dummy's pad keeps that gap to the bar and is tied to the row's
# outer terminal, which is on vdd.
set bars {}
for {set row 1} {$row < $count - 1} {incr row} {
    lassign [row_nets $row] nets range
    lassign $range first last
    set y [pad_y $row]
    set low [lindex $bottoms $row]
    rect li [expr {[gate_x $first] - $length / 2}] [expr {$y - 0.085}] \
        [expr {[gate_x $last] + $length / 2}] [expr {$y + 0.085}]
    lappend bars $y
    foreach outer {0 34} inner [list [expr {$first - 1}] [expr {$last + 1}]] {
        set x [terminal_x $outer]
        set side [expr {$outer ? 1 : -1}]
        rect li [expr {$x + $side * 0.085}] [expr {$y - 0.085}] \
            [expr {[gate_x $inner] - $side * $length / 2}] [expr {$y + 0.085}]
        rect li [expr {$x - 0.085}] [expr {min($y, $low)}] [expr {$x + 0.085}] [expr {max($y, $low + $width)}]
    }
}

# Dummy rows: gates, sources and drains all on vdd
foreach row [list 0 [expr {$count - 1}]] {
    set y [pad_y $row]
    set low [lindex $bottoms $row]
    set near [expr {[side $row] eq "up" ? $low + $width : $low}]
    rect li [expr {-$stack}] [expr {$y - 0.085}] $stack [expr {$y + 0.085}]
    rect li [expr {-$edge}] [expr {min($y, $near)}] $edge [expr {max($y, $near)}]
    supply [expr {-$stack}] $y
    supply $stack $y
}

# ----------------------------------------------------------------------------
# Sources and taps
# ----------------------------------------------------------------------------
proc n_tap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

for {set row 1} {$row < $count - 2} {incr row 2} {
    set low [expr {[lindex $bottoms $row] + $width}]
    set gap [lindex $regions $row]
    set high [expr {$low + $gap}]
    set tapped [expr {$gap > 0.9}]
    if {!$tapped} {
        set y [expr {$low + $gap / 2}]
    } elseif {$row < $count / 2} {
        set y [expr {$low + 0.475}]
    } else {
        set y [expr {$high - 0.475}]
    }
    if {$tapped} {
        n_tap [expr {-$stack - 0.3}] [expr {$stack + 0.3}] $y
    } else {
        rect li [expr {-$stack}] [expr {$y - 0.085}] $stack [expr {$y + 0.085}]
    }
    supply [expr {-$stack}] $y
    supply $stack $y
    foreach neighbour [list $row [expr {$row + 1}]] end [list $low $high] {
        lassign [row_nets $neighbour] nets
        for {set t 0} {$t <= 34} {incr t} {
            if {[lindex $nets $t] ne "vdd"} continue
            set x [terminal_x $t]
            rect li [expr {$x - 0.085}] [expr {min($y, $end)}] [expr {$x + 0.085}] [expr {max($y, $end)}]
        }
    }
}

# ----------------------------------------------------------------------------
# Steering, cascodes and drivers
# ----------------------------------------------------------------------------
# Heights below the dummy row
set jog_y     -0.32
set sum_y     -0.84
set tail_y    -1.24
set strip_top -1.85
set strip_low [expr {$strip_top - 0.42}]
set on_y      [expr {$strip_top + 0.32}]
set off_y     [expr {$strip_low - 0.32}]
set dump_y    -3.35
set ntap_y    -3.085
set p_top     -3.7
set p_low     [expr {$p_top - 0.42}]
set p_pad     [expr {$p_low - 0.32}]
set rail_y    -4.83
set well_y    -5.13
set n_top     -5.47
set n_low     [expr {$n_top - 0.42}]
set n_pad     [expr {$n_top + 0.275}]
set ptap_y    -6.365
set floor     -6.71

set on1  [device on1  pfet_01v8 w 0.42 l 0.5 nf 1 topc 1 botc 0]
set off1 [device off1 pfet_01v8 w 0.42 l 0.5 nf 1 topc 0 botc 1]
set cascode [device cascode pfet_01v8 w 0.42 l 0.5 nf 2 topc 0 botc 1]
set p_driver [device p_driver pfet_01v8 w 0.42 l 0.25 nf 1 topc 0 botc 1]
set n_short  [device n_short  nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0]
set n_long   [device n_long   nfet_01v8 w 0.42 l 0.5  nf 1 topc 1 botc 0]

# Steering strip: bit 4 on the left, each finger its own cell, the end
# diffusions of neighbours overlapping. Bit k runs sum on tail off dump off
# tail on sum, ending on sum, so the groups share their sum terminals.
set strip_x -38.5
set fingers {}
set nets {sum}
foreach bit {4 3 2 1 0} {
    if {$bit == 0} {
        lappend fingers [list on 0] [list off 0]
        lappend nets tail0 dump
        continue
    }
    for {set n 0} {$n < (1 << $bit) / 2} {incr n} {
        lappend fingers [list on $bit] [list off $bit] [list off $bit] [list on $bit]
        lappend nets tail$bit dump tail$bit sum
    }
}
proc steer_gate {i} { global strip_x; expr {$strip_x + 0.395 + 0.79 * $i} }
proc steer_terminal {j} { global strip_x; expr {$strip_x + 0.79 * $j} }

set i 0
foreach finger $fingers {
    lassign $finger kind bit
    if {$kind eq "on"} {
        place $on1 [steer_gate $i] [expr {$strip_top - 0.03}]
    } else {
        place $off1 [steer_gate $i] [expr {$strip_low + 0.03}]
    }
    dict lappend groups "$kind $bit" $i
    incr i
}

# Gate bars of each bit, on gates above the strip and off gates below
foreach bit {4 3 2 1 0} {
    foreach kind {on off} y [list $on_y $off_y] {
        set gates [dict get $groups "$kind $bit"]
        set x1 [expr {[steer_gate [lindex $gates 0]] - 0.25}]
        set x2 [expr {[steer_gate [lindex $gates end]] + 0.25}]
        if {$bit == 0 && $kind eq "off"} {
            set x2 [expr {[steer_gate 62] + 0.085}]
        }
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }
}

# Terminals to the summing, tail and dump tracks
set j 0
foreach net $nets {
    set x [steer_terminal $j]
    switch -glob $net {
        sum   { wire m1 $x $strip_top $x $sum_y;  via1 $x $sum_y }
        tail* { wire m1 $x $strip_top $x $tail_y; via1 $x $tail_y; dict lappend tails $net $x }
        dump  { wire m1 $x $strip_low $x $dump_y; via1 $x $dump_y }
    }
    incr j
}

# Cascodes: cal, sum and out terminals, gates below on their pads
set cal_x [expr {39.0 - 1.58}]
place $cascode [expr {$cal_x + 0.79}] [expr {$strip_low + 0.03}]
set sum_x [expr {$cal_x + 0.79}]
set out_x [expr {$cal_x + 1.58}]
wire m1 $sum_x $strip_top $sum_x $sum_y
via1 $sum_x $sum_y

# Tail routes: strap, a short metal 2 jog, then down onto a tail terminal
set tail_terminals {tail4 25 tail3 43 tail2 51 tail1 59 tail0 61}
dict for {net j} $tail_terminals {
    set from [gate_x [dict get $columns $net]]
    set to [steer_terminal $j]
    via1 $from $jog_y
    via1 $to $jog_y
    wire m2 $from $jog_y $to $jog_y 0.13
    wire m1 $to $jog_y $to $tail_y
    dict lappend straps $net $jog_y
}
dict for {net xs} $tails {
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$tail_y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$tail_y + 0.13}]
}
set left_port [expr {-$stack - 0.3}]
wire m2 $left_port $sum_y $sum_x $sum_y 0.13
wire m2 $left_port $dump_y [steer_terminal 62] $dump_y 0.13

# Metal 2 on vdd over the strip shields the tail and summing tracks above it
# from the dump track below, which would otherwise couple supply ripple into
# the tails.
rect m2 [expr {$strip_x - 1.2}] [expr {$strip_low + 0.05}] [expr {[steer_terminal 62] + 0.2}] [expr {$strip_top - 0.05}]
via2 [expr {$strip_x - 1.0}] [expr {$strip_low + 0.21}]

# A second one over the drivers' PMOS row keeps the dump track from the pon
# rail, which must follow vdd.
rect m2 [expr {$strip_x - 1.2}] [expr {$p_low + 0.05}] [expr {[steer_terminal 62] + 1.5}] [expr {$p_top - 0.05}]
via2 [expr {$strip_x - 1.0}] [expr {$p_low + 0.21}]

# Drivers: two inverters a bit, each a PMOS over an NMOS with their gate
# pads joined across the well edge. The first takes the code input on its
# left and drives the on gates, the second takes that output and drives the
# off gates. Their NMOS sources sit on pon (pout for the select).
proc driver {x_on first second} {
    global p_driver n_short n_long p_low p_top p_pad n_top n_low n_pad
    global rail_y ntap_y floor islands
    set xa [expr {$x_on - 0.27}]
    lappend islands $xa
    set xb [expr {$xa + 1.58}]
    place $p_driver $xa [expr {$p_low + 0.03}]
    place $p_driver $xb [expr {$p_low + 0.03}]
    place $n_short $xa [expr {$n_low + 0.365}]
    place $n_long $xb [expr {$n_low + 0.365}]

    # Inputs
    foreach x [list $xa $xb] {
        rect li [expr {$x - 0.085}] [expr {$n_pad - 0.085}] [expr {$x + 0.085}] [expr {$p_pad + 0.085}]
    }
    rect li [expr {$xa - 0.855}] [expr {$rail_y - 0.085}] $xa [expr {$rail_y + 0.085}]
    mcon [expr {$xa - 0.77}] $rail_y
    wire m1 [expr {$xa - 0.77}] $floor [expr {$xa - 0.77}] $rail_y
    rect li [expr {$xa + 0.275}] [expr {$rail_y - 0.085}] $xb [expr {$rail_y + 0.085}]
    mcon [expr {$xa + 0.36}] $rail_y h

    # Outputs up to the steering gates
    rect m1 [expr {$xa + 0.105}] $n_top [expr {$xa + 0.385}] $p_low
    rect m1 [expr {$xb + 0.155}] $n_top [expr {$xb + 0.51}] $p_low
    wire m1 $x_on $p_top $x_on $first
    wire m1 [expr {$xb + 0.27}] $p_top [expr {$xb + 0.27}] $second

    # Sources
    foreach x [list [expr {$xa - 0.27}] [expr {$xb - 0.27}]] {
        rect li [expr {$x - 0.085}] $ntap_y [expr {$x + 0.085}] $p_top
    }
    foreach x [list [expr {$xa - 0.22}] [expr {$xb - 0.395}]] {
        wire m1 $x $n_top $x $rail_y
        via1 $x $rail_y
    }
    return [list [expr {$xa - 0.77}] [expr {$xa - 0.22}] [expr {$xb - 0.395}]]
}

set inputs  [dict create]
set islands {}
set pon_xs {}
foreach bit {4 3 2 1 0} on {15 39 51 56 60} {
    set x_on [steer_gate $on]
    mcon $x_on $on_y
    mcon [expr {$x_on + 1.58}] $off_y
    lassign [driver $x_on [expr {$on_y - 0.145}] [expr {$off_y - 0.145}]] input a b
    dict set inputs code$bit $input
    lappend pon_xs $a $b
}

# Select: its outputs drive the cal and out cascode gates
set x_on [expr {$cal_x + 0.395}]
mcon $x_on $off_y
rect li [expr {$cal_x + 1.185}] [expr {$off_y - 0.085}] [expr {$x_on + 1.665}] [expr {$off_y + 0.085}]
mcon [expr {$x_on + 1.58}] $off_y
lassign [driver $x_on [expr {$off_y - 0.145}] [expr {$off_y - 0.145}]] input a b
dict set inputs sel $input
set pout_xs [list $a $b]

# Output and comparison nets leave at once, away from the rails and the
# summing node.
wire m1 $out_x [expr {$strip_low + 0.21}] [expr {$stack + 0.5}] [expr {$strip_low + 0.21}]
set cal_column [expr {$cal_x - 1.5}]
wire m1 $cal_column [expr {$strip_low + 0.21}] $cal_x [expr {$strip_low + 0.21}]
wire m1 $cal_column $floor $cal_column [expr {$strip_low + 0.325}]

# Taps
n_tap [expr {$strip_x - 0.5}] [expr {$stack}] $ntap_y
supply 20.0 $ntap_y
supply 30.0 $ntap_y

# The well covers the block but for p-substrate islands under the NMOS
# drivers, each with its own tap, so that the summing node and the tails
# see as little substrate as possible. Islands closer than the well's
# minimum width are merged.
set spans {}
foreach xa $islands {
    lappend spans [list [expr {$xa - 0.705}] [expr {$xa + 2.46}]]
}
lset spans end 1 [expr {$stack + 0.7}]
set merged {}
foreach span [lsort -real -index 0 $spans] {
    if {[llength $merged] && [lindex $span 0] - [lindex $merged end 1] < 1.0} {
        lset merged end 1 [lindex $span 1]
    } else {
        lappend merged $span
    }
}
rect nwell [expr {-$stack - 0.6}] [expr {$floor - 0.1}] [expr {$stack + 0.6}] [expr {$ceiling + 0.1}]
foreach span $merged {
    lassign $span x1 x2
    clear nwell $x1 [expr {$floor - 0.1}] $x2 $well_y
    set x1 [expr {$x1 + 0.135}]
    set x2 [expr {min($x2 - 0.135, $stack + 0.3)}]
    rect psd $x1 [expr {$ptap_y - 0.205}] $x2 [expr {$ptap_y + 0.205}]
    rect psc [expr {$x1 + 0.2}] [expr {$ptap_y - 0.085}] [expr {$x2 - 0.2}] [expr {$ptap_y + 0.085}]
}
rect li [expr {[lindex $islands 0] - 0.575}] [expr {$ptap_y - 0.085}] [expr {[lindex $islands end] + 2.33}] [expr {$ptap_y + 0.085}]
set vss_x [expr {[lindex $islands 0] + 0.9}]
mcon $vss_x $ptap_y
rect m1 [expr {$vss_x - 0.115}] [expr {$ptap_y - 0.25}] [expr {$vss_x + 0.115}] [expr {$ptap_y + 0.25}]

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
dict for {key xs} $tracks {
    lassign $key net y
    lappend xs [gate_x [dict get $columns $net]]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$y + 0.13}]
    via1 [gate_x [dict get $columns $net]] $y
}
dict for {net ys} $straps {
    set x [gate_x [dict get $columns $net]]
    wire m1 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] 0.13
}
set x [gate_x [dict get $columns pbias]]
foreach y $bars {
    mcon $x $y
}
wire m1 $x [pad_y 1] $x $ceiling 0.13

# ----------------------------------------------------------------------------
# Supply plate, decoupling and rails
# ----------------------------------------------------------------------------
# Metal 3 on vdd covers the array, the summing and tail tracks and the
# steering, and is the bottom plate of both capacitors. The out and cal
# nets stay outside it.
set plate_right 33.8
rect m3 [expr {-$stack - 0.3}] [expr {$sum_y - 0.46}] [expr {$stack + 0.3}] $ceiling
rect m3 [expr {-$stack - 0.3}] [expr {$floor + 0.2}] $plate_right [expr {$sum_y - 0.46}]

set pon_x  -38.0
set pout_x 34.6
clear m3 [expr {$pon_x - 0.7}] [expr {$rail_y - 0.7}] [expr {$pon_x + 0.7}] [expr {$rail_y + 0.7}]
foreach x [list $pon_x $pout_x] xs [list $pon_xs $pout_xs] {
    lappend xs $x
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$rail_y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$rail_y + 0.13}]
    via2 $x $rail_y
    via3 $x $rail_y
    rect m3 [expr {$x - 0.3}] [expr {$rail_y - 0.3}] [expr {$x + 0.3}] [expr {$rail_y + 0.3}]
}

set cap_y 16.5
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 decap w 30 l 30
select cell decap
set capacitor [instance list celldef]
delete
place $capacitor -16.5 $cap_y
place $capacitor 16.5 $cap_y

# Top plates to their rails, the right one from below to pass the bottom
# plate's strap
set plate_low [expr {$cap_y - 14.0}]
set under [expr {$cap_y - 15.8}]
path m4 0.15 $pon_x $rail_y $pon_x $plate_low -30.5 $plate_low
path m4 0.15 $pout_x $rail_y $pout_x $under 29.0 $under 29.0 $plate_low

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set x [gate_x [dict get $columns pbias]]
pin vdd   metal3 -1.0 [expr {$ceiling - 0.6}] 1.0 $ceiling 1
pin vss   metal1 [expr {$vss_x - 0.115}] [expr {$ptap_y - 0.145}] [expr {$vss_x + 0.115}] [expr {$ptap_y + 0.145}] 2
pin pbias metal1 [expr {$x - 0.13}] [expr {$ceiling - 0.4}] [expr {$x + 0.13}] $ceiling 3
pin pon   metal4 [expr {$pon_x - 0.15}] [expr {$rail_y - 0.15}] [expr {$pon_x + 0.15}] [expr {$rail_y + 0.15}] 4
pin pout  metal4 [expr {$pout_x - 0.15}] [expr {$rail_y - 0.15}] [expr {$pout_x + 0.15}] [expr {$rail_y + 0.15}] 5
pin sum   metal2 $left_port [expr {$sum_y - 0.13}] [expr {$left_port + 0.3}] [expr {$sum_y + 0.13}] 6
pin dump  metal2 $left_port [expr {$dump_y - 0.13}] [expr {$left_port + 0.3}] [expr {$dump_y + 0.13}] 7
pin out   metal1 [expr {$stack + 0.2}] [expr {$strip_low + 0.095}] [expr {$stack + 0.5}] [expr {$strip_low + 0.325}] 8
pin cal   metal1 [expr {$cal_column - 0.115}] $floor [expr {$cal_column + 0.115}] [expr {$floor + 0.3}] 9
set index 10
foreach net {sel code0 code1 code2 code3 code4} {
    set x [dict get $inputs $net]
    pin $net metal1 [expr {$x - 0.115}] $floor [expr {$x + 0.115}] [expr {$floor + 0.3}] $index
    incr index
}

gds write trim_array
quit -noprompt

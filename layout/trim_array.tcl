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
# Heights below the dummy row. Row A holds the rail drivers' pull-ups, row B
# their pull-downs in a deep n-well pocket, row C the split stage's PMOS in
# the pocket's well ring and row D its NMOS on the substrate.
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
set hole_top  [expr {$p_low - 0.5}]
set n_top     [expr {$hole_top - 0.34}]
set n_low     [expr {$n_top - 1.0}]
set rail_y    [expr {$n_top - 0.21}]
set hole_low  [expr {$n_low - 0.34}]
set deep_top  [expr {$hole_top + 1.03}]
set deep_low  [expr {$hole_low - 1.03}]
set well_low  [expr {$deep_low - 0.4}]
set cross_y   [expr {$n_low - 0.26}]
set c_top     [expr {$hole_low - 0.31}]
set c_low     [expr {$c_top - 0.42}]
set c_pad     [expr {$c_low - 0.32}]
set branch_y  [expr {$c_pad - 0.26}]
set d_top     [expr {$well_low - 0.34}]
set d_low     [expr {$d_top - 0.42}]
set d_mid     [expr {$d_top - 0.21}]
set d_pad     [expr {$d_low - 0.275}]
set floor     [expr {$d_pad - 0.245}]

set on1       [device on1       pfet_01v8 w 0.42 l 0.5  nf 1 topc 1 botc 0]
set off1      [device off1      pfet_01v8 w 0.42 l 0.5  nf 1 topc 0 botc 1]
set cascode   [device cascode   pfet_01v8 w 0.42 l 0.5  nf 2 topc 0 botc 1]
set pull_up   [device pull_up   pfet_01v8 w 0.42 l 0.5  nf 1 topc 0 botc 1]
set pull_down [device pull_down nfet_01v8 w 1    l 0.15 nf 1 topc 0 botc 0]
set pass_p    [device pass_p    pfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
set pass_n    [device pass_n    nfet_01v8 w 0.42 l 0.15 nf 1 topc 0 botc 1]
set invert_p  [device invert_p  pfet_01v8 w 0.42 l 0.25 nf 1 topc 0 botc 1]
set invert_n  [device invert_n  nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0]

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

# A second one over the drivers' pull-ups keeps the dump track from the pon
# rail, which must follow vdd.
rect m2 [expr {$strip_x - 1.2}] [expr {$p_low + 0.05}] [expr {[steer_terminal 62] + 1.5}] [expr {$p_top - 0.05}]
via2 [expr {$strip_x - 1.0}] [expr {$p_low + 0.21}]

# ----------------------------------------------------------------------------
# Gate drivers
# ----------------------------------------------------------------------------
proc p_tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# One pair of rail drivers with its split stage. Column A (x) carries the
# true side and drives the on gate, column B (x + 1.58) the complement and
# the off gate. A pull-down of two fingers takes its second one on the
# pair's outer side, sharing the drain. The split stage's outputs climb past
# the pocket on the pair's outer edges. The pocket's tap is only listed
# here and drawn with the wells. Returns the two driver outputs, the code
# input, the x of the pair's taps and the pocket's two edges.
proc pair {x {fingers 1}} {
    global p_top p_low p_pad hole_top n_top n_low rail_y cross_y
    global c_top c_low c_pad branch_y d_top d_low d_mid d_pad ntap_y floor
    global pull_up pull_down pass_p pass_n invert_p invert_n
    set xb [expr {$x + 1.58}]
    set tap [expr {$x + 0.79}]
    set jog [expr {$n_top + 0.14}]
    set spread [expr {($fingers - 1) * 0.44}]
    set reach  [expr {$fingers == 1 ? 0.6 : 1.06}]

    place $pull_up   $x  [expr {$p_low + 0.03}]
    place $pull_up   $xb [expr {$p_low + 0.03}]
    place $pass_p    $x  [expr {$c_low + 0.03}]
    place $invert_p  $xb [expr {$c_low + 0.03}]
    place $pass_n    $x  [expr {$d_low + 0.055}]
    place $invert_n  $xb [expr {$d_top - 0.055}]

    # Pull-ups to vdd
    foreach source [list [expr {$x - 0.395}] [expr {$xb + 0.395}]] {
        rect li [expr {$source - 0.085}] $ntap_y [expr {$source + 0.085}] $p_top
    }

    # Pull-downs to the pocket's tap and the rail. A second finger's gate
    # is joined below the diffusion, and its source reaches the rail through
    # its own via.
    foreach column [list $x $xb] side {-1 1} {
        place $pull_down $column [expr {$n_top - 0.5}]
        if {$fingers == 1} continue
        set second [expr {$column + $side * 0.44}]
        place $pull_down $second [expr {$n_top - 0.5}]
        rect poly [expr {min($column, $second) - 0.075}] [expr {$n_low - 0.28}] \
            [expr {max($column, $second) + 0.075}] [expr {$n_low - 0.13}]
        via1 [expr {$column + $side * 0.66}] $rail_y
    }
    if {$fingers == 2} {
        wire m2 [expr {$x - 0.66}] $rail_y [expr {$xb + 0.66}] $rail_y 0.13
    }
    lappend ::pocket_taps [list [expr {$tap - 0.155}] [expr {$n_top - 0.42}] [expr {$tap + 0.155}] $n_top]
    rect li [expr {$x + 0.135}] [expr {$rail_y - 0.085}] [expr {$xb - 0.135}] [expr {$rail_y + 0.085}]
    mcon $tap $rail_y
    via1 $tap $rail_y

    # Each pull-down's gate runs up into its pull-up's gate contact. Two
    # contacts would sit closer than the contact spacing.
    foreach column [list $x $xb] {
        rect poly [expr {$column - 0.075}] $n_top [expr {$column + 0.075}] $p_pad
    }

    # Outputs: each pull-down's drain jogs under its pull-up
    rect m1 [expr {$x - 0.335}] $n_top [expr {$x - 0.105}] $hole_top
    rect m1 [expr {$x - 0.335}] $jog [expr {$x + 0.51}] $hole_top
    rect m1 [expr {$x + 0.28}] $jog [expr {$x + 0.51}] $p_low
    rect m1 [expr {$xb + 0.105}] $n_top [expr {$xb + 0.335}] $hole_top
    rect m1 [expr {$xb - 0.51}] $jog [expr {$xb + 0.335}] $hole_top
    rect m1 [expr {$xb - 0.51}] $jog [expr {$xb - 0.28}] $p_low

    # Split stage outputs up to the driver gates
    foreach column [list $x $xb] side {-1 1} {
        set edge [expr {$column + $side * $reach}]
        set inner [expr {$column + $side * 0.22}]
        mcon $edge $p_pad
        rect li [expr {$edge + $side * 0.085}] [expr {$p_pad - 0.085}] [expr {$column + $side * 0.165}] [expr {$p_pad + 0.085}]
        path m1 0.115 $edge $p_pad $edge $cross_y $inner $cross_y $inner $d_top
    }

    # Code input to the transmission gate and the inverter's gates
    rect m1 [expr {$x + 0.105}] $floor [expr {$x + 0.335}] $c_top
    rect m1 [expr {$x + 0.105}] [expr {$branch_y - 0.115}] [expr {$xb - 0.275}] [expr {$branch_y + 0.115}]
    mcon [expr {$xb - 0.42}] $branch_y h
    rect li [expr {$xb - 0.505}] [expr {$branch_y - 0.085}] $xb [expr {$branch_y + 0.085}]
    rect li [expr {$xb - 0.165}] [expr {$d_top + 0.19}] [expr {$xb + 0.165}] [expr {$c_pad + 0.085}]
    rect poly [expr {$xb - 0.165}] [expr {$d_top + 0.41}] [expr {$xb + 0.165}] [expr {$c_pad - 0.135}]

    # Inverter source and the gate of the transmission gate's NMOS on vdd
    via1 [expr {$xb - 0.27}] [expr {$c_low + 0.21}]
    via2 [expr {$xb - 0.27}] [expr {$c_low + 0.21}]
    rect li [expr {$x - 0.735}] [expr {$d_pad - 0.085}] $x [expr {$d_pad + 0.085}]
    supply [expr {$x - 0.65}] $d_pad

    # Substrate tap, the inverter's source and the transmission gate's PMOS
    # gate on vss
    p_tap [expr {$tap - 0.155}] $d_low [expr {$tap + 0.155}] $d_top
    rect li [expr {$tap - 0.165}] [expr {$d_mid - 0.085}] [expr {$xb - 0.135}] [expr {$d_mid + 0.085}]
    rect li $x [expr {$c_pad - 0.085}] [expr {$tap + 0.085}] [expr {$c_pad + 0.085}]
    rect li [expr {$tap - 0.085}] $d_mid [expr {$tap + 0.085}] $c_pad
    mcon $tap $d_mid
    via1 $tap $d_mid

    return [list [expr {$x + 0.395}] [expr {$xb - 0.395}] [expr {$x + 0.22}] $tap \
        [expr {$x - 0.705 - $spread}] [expr {$xb + 0.705 + $spread}]]
}

# Bit pairs under their on gates, each on gate followed by an off gate of
# the same bit. Bit 3 takes its second group's gates, which leaves room for
# the second fingers of bit 4's pull-downs.
set inputs [dict create]
set pon_taps {}
set pocket_taps {}
set pon_edges {}
foreach bit {4 3 2 1 0} on {28 36 52 56 60} fingers {2 1 1 1 1} {
    set x [expr {[steer_gate $on] - 0.395}]
    lassign [pair $x $fingers] x_on x_off code tap left right
    wire m1 $x_on $p_top $x_on [expr {$on_y - 0.145}]
    mcon $x_on $on_y
    wire m1 $x_off $p_top $x_off [expr {$off_y - 0.145}]
    mcon $x_off $off_y
    dict set inputs code$bit $code
    lappend pon_taps $tap
    lappend pon_edges $left $right
}

# The select pair sits one gate pitch left of the cascodes, so that its
# pocket stays inside the block. The cal gate's pad is drawn out to its
# driver, and the out gate is reached by a jog.
set cal_gate [expr {$cal_x + 0.395}]
set out_gate [expr {$cal_x + 1.185}]
set select_x [expr {$cal_gate - 1.185}]
lassign [pair $select_x] cal_drive out_drive code pout_tap left right
set pout_edges [list $left $right]
dict set inputs sel $code
wire m1 $cal_drive $p_top $cal_drive [expr {$off_y - 0.145}]
mcon $cal_drive $off_y
rect li [expr {$cal_drive - 0.085}] [expr {$off_y - 0.085}] $cal_gate [expr {$off_y + 0.085}]
path m1 0.115 $out_drive $p_top $out_drive -3.4 $out_gate -3.4 $out_gate [expr {$off_y - 0.145}]
mcon $out_gate $off_y

# Output and comparison nets leave at once, away from the rails and the
# summing node.
wire m1 $out_x [expr {$strip_low + 0.21}] [expr {$stack + 0.5}] [expr {$strip_low + 0.21}]
set cal_column 35.0
wire m1 $cal_column [expr {$strip_low + 0.21}] $cal_x [expr {$strip_low + 0.21}]
wire m1 $cal_column $floor $cal_column [expr {$strip_low + 0.325}]

# Substrate rail
set vss_x [lindex $pon_taps 0]
rect m2 [expr {$vss_x - 0.18}] [expr {$d_mid - 0.13}] [expr {$pout_tap + 0.18}] [expr {$d_mid + 0.13}]
wire m1 $vss_x $floor $vss_x $d_mid

# Taps
n_tap [expr {$strip_x - 0.5}] [expr {$stack}] $ntap_y
supply 20.0 $ntap_y
supply 30.0 $ntap_y

# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
# The vdd well covers the block down to row D. Each rail's pull-downs sit in
# an isolated p-well on that rail, inside a deep n-well that the vdd well
# rings, so that their bodies and junctions face the rail and vdd rather than
# the substrate. The comparison net keeps the vdd well under it to the pin.
rect nwell [expr {-$stack - 0.6}] $well_low [expr {$stack + 0.6}] [expr {$ceiling + 0.1}]
rect nwell [expr {$cal_column - 0.5}] $floor [expr {$cal_column + 0.5}] $well_low
foreach edges [list $pon_edges $pout_edges] {
    set x1 [tcl::mathfunc::min {*}$edges]
    set x2 [tcl::mathfunc::max {*}$edges]
    rect dnwell [expr {$x1 - 1.03}] $deep_low [expr {$x2 + 1.03}] $deep_top
    clear nwell $x1 $hole_low $x2 $hole_top
}

# The pockets' taps go in once their holes are cleared, because Magic turns
# p-tap under a painted n-well into n-tap.
foreach corners $pocket_taps {
    p_tap {*}$corners
}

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
# Metal 3 on vdd covers the array, the summing and tail tracks, the steering
# and the drivers, and is the bottom plate of both capacitors. The out and
# cal nets stay outside it, so the select's split stage takes a low plate of
# its own, fed by a metal 2 strap under the cal column.
set plate_right 33.8
set strap_y     -6.9
rect m3 [expr {-$stack - 0.3}] [expr {$sum_y - 0.46}] [expr {$stack + 0.3}] $ceiling
rect m3 [expr {-$stack - 0.3}] $floor $plate_right [expr {$sum_y - 0.46}]
rect m3 [expr {$cal_column + 0.7}] $floor [expr {$select_x + 2.0}] [expr {$hole_low + 0.1}]
wire m2 [expr {$plate_right - 0.4}] $strap_y [expr {$cal_column + 1.3}] $strap_y 0.14
via2 [expr {$plate_right - 0.4}] $strap_y
via2 [expr {$cal_column + 1.3}] $strap_y

# Rails along row B, each up to metal 4 within its capacitor's span
set pon_x  -4.5
set pout_x 29.0
foreach x [list $pon_x $pout_x] taps [list $pon_taps [list $pout_tap]] {
    lappend taps $x
    rect m2 [expr {[tcl::mathfunc::min {*}$taps] - 0.18}] [expr {$rail_y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$taps] + 0.18}] [expr {$rail_y + 0.13}]
    clear m3 [expr {$x - 0.7}] [expr {$rail_y - 0.7}] [expr {$x + 0.7}] [expr {$rail_y + 0.7}]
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

# Top plates straight up from their rails
set plate_low [expr {$cap_y - 14.0}]
path m4 0.15 $pon_x $rail_y $pon_x $plate_low
path m4 0.15 $pout_x $rail_y $pout_x $plate_low

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set x [gate_x [dict get $columns pbias]]
pin vdd   metal3 -1.0 [expr {$ceiling - 0.6}] 1.0 $ceiling 1
pin vss   metal1 [expr {$vss_x - 0.115}] $floor [expr {$vss_x + 0.115}] [expr {$floor + 0.3}] 2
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

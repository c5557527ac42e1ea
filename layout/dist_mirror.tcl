# ============================================================================
# dist_mirror.tcl  common-centroid layout of the distribution mirror
# ============================================================================

set pitch  1.49
set length 1.2
set width  2.0

# Drain of each finger pair, outer rows to the centre row. The centre row is
# two strips, and each strip ends in a lone finger of one base whose drain
# takes a dummy tied to that drain, since 49 fingers a base do not pair up.
# The pairs were placed so that each base's first moments in x and y vanish,
# which the check below confirms on the drawn positions.
set plan {
    DABCDCBCBDAABA
    AABDBCDBCDDDBC
    ACBBADABCCCADA
    DADCDA-BCACBC
    CDCBCDDABBAACD
    BDCADBBCADCDBA
    CACBBADABADCDB
}
set lone {A B C D}

# Rows from the bottom, with the side that holds their gate contacts. Rows
# whose gates face each other across 0.64 um share their contacts. The outer
# rows turn their gates inwards, so that no pbias wire lies at the array's
# edge, and the centre row's gates face row 4's diffusion, so that its
# drain-tied dummies share a region with no other row's gates. The gaps are
# symmetric about the centre row.
set sides   {up down down up up up down}
set regions {0.64 0.95 0.95 0.95 0.95 0.64}
set centre  3

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts with their wider enclosure along the wire that they join:
# horizontal (h) or vertical (v) for the lower and the upper metal.
proc mcon {x y {along h}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lassign [expr {$along eq "h" ? {0.145 0.115} : {0.115 0.145}}] dx dy
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lassign [expr {$along eq "h" ? {0.18 0.13} : {0.13 0.18}}] dx dy
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc device {name args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$args guard 0 viagate 0
    select cell $name
    set cell [instance list celldef]
    delete
    return $cell
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Row positions
# ----------------------------------------------------------------------------
set bottoms {0.0}
foreach region $regions {
    lappend bottoms [expr {[lindex $bottoms end] + $width + $region}]
}
set middle [expr {[lindex $bottoms $centre] + $width / 2}]

# Gate x (in pitches) and base of every active finger, row by row
proc fingers {row} {
    global plan centre lone
    set text [lindex $plan $row]
    set found {}
    if {$row != $centre} {
        foreach letter [split $text ""] drain {-13 -11 -9 -7 -5 -3 -1 1 3 5 7 9 11 13} {
            lappend found [expr {$drain - 0.5}] $letter [expr {$drain + 0.5}] $letter
        }
        return $found
    }
    lassign [split $text -] left right
    lassign $lone outer_left inner_left inner_right outer_right
    lappend found -15.0 $outer_left -2.0 $inner_left 2.0 $inner_right 15.0 $outer_right
    foreach letter [split $left ""] drain {-13.5 -11.5 -9.5 -7.5 -5.5 -3.5} {
        lappend found [expr {$drain - 0.5}] $letter [expr {$drain + 0.5}] $letter
    }
    foreach letter [split $right ""] drain {3.5 5.5 7.5 9.5 11.5 13.5} {
        lappend found [expr {$drain - 0.5}] $letter [expr {$drain + 0.5}] $letter
    }
    return $found
}

# ----------------------------------------------------------------------------
# Centroid check
# ----------------------------------------------------------------------------
foreach base {A B C D} {
    dict set count $base 0
    dict set sum_x $base 0.0
    dict set sum_y $base 0.0
}
for {set row 0} {$row < [llength $sides]} {incr row} {
    set y [expr {[lindex $bottoms $row] + $width / 2 - $middle}]
    foreach {x base} [fingers $row] {
        dict incr count $base
        dict set sum_x $base [expr {[dict get $sum_x $base] + $x * $pitch}]
        dict set sum_y $base [expr {[dict get $sum_y $base] + $y}]
    }
}
foreach base {A B C D} {
    set n [dict get $count $base]
    set cx [expr {[dict get $sum_x $base] / $n}]
    set cy [expr {[dict get $sum_y $base] / $n}]
    if {$n != 49 || abs($cx) > 1e-6 || abs($cy) > 1e-6} {
        error "base $base: $n fingers, centroid ($cx, $cy) um off the centre"
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
load dist_mirror
set row_up    [device row_up    w $width l $length nf 32 topc 1 botc 0]
set row_down  [device row_down  w $width l $length nf 32 topc 0 botc 1]
set strip     [device strip     w $width l $length nf 16 topc 1 botc 0]

# The generator centres the diffusion 0.18 um off the cell origin, towards
# the side without gate contacts.
proc origin {row} {
    global bottoms sides
    set offset [expr {[lindex $sides $row] eq "up" ? 1.18 : 0.82}]
    return [expr {[lindex $bottoms $row] + $offset}]
}

for {set row 0} {$row < [llength $sides]} {incr row} {
    if {$row == $centre} {
        place $strip [expr {-8.5 * $pitch}] [origin $row]
        place $strip [expr {8.5 * $pitch}] [origin $row]
    } else {
        place [expr {[lindex $sides $row] eq "up" ? $row_up : $row_down}] 0 [origin $row]
    }
}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------
# Net of each terminal, keyed by its x in pitches: vdd, a base letter, or a
# letter with a star for a dummy's outer terminal.
proc terminals {row} {
    global centre plan lone
    set nets {}
    if {$row != $centre} {
        for {set t -16} {$t <= 16} {incr t} {
            dict set nets $t vdd
        }
        foreach letter [split [lindex $plan $row] ""] drain {-13 -11 -9 -7 -5 -3 -1 1 3 5 7 9 11 13} {
            dict set nets $drain $letter
        }
        return $nets
    }
    lassign [split [lindex $plan $row] -] left right
    lassign $lone outer_left inner_left inner_right outer_right
    foreach {start first last letters} [list -16.5 $outer_left $inner_left $left 0.5 $inner_right $outer_right $right] {
        for {set u 0} {$u <= 16} {incr u} {
            dict set nets [expr {$start + $u}] vdd
        }
        dict set nets $start $first*
        dict set nets [expr {$start + 1}] $first
        dict set nets [expr {$start + 15}] $last
        dict set nets [expr {$start + 16}] $last*
        foreach letter [split $letters ""] u {3 5 7 9 11 13} {
            dict set nets [expr {$start + $u}] $letter
        }
    }
    return $nets
}

set edge     [expr {16.5 * $pitch + 0.145}]
set column   [expr {$edge + 0.5}]
set strap_x  [dict create A [expr {-1.5 * $pitch}] B [expr {-0.5 * $pitch}] \
                  C [expr {0.5 * $pitch}] D [expr {1.5 * $pitch}]]
set tracks   {}

# Drains onto their base's track over the diffusion
for {set row 0} {$row < [llength $sides]} {incr row} {
    set low [lindex $bottoms $row]
    dict for {t net} [terminals $row] {
        set base [string trimright $net *]
        if {$base eq "vdd"} continue
        via1 [expr {$t * $pitch}] [expr {$low + 0.25 + 0.5 * [lsearch {A B C D} $base]}]
        dict lappend tracks "$row $base" [expr {$t * $pitch}]
    }
}

# One track a base and row, reaching its metal 3 strap
dict for {key xs} $tracks {
    lassign $key row base
    set y [expr {[lindex $bottoms $row] + 0.25 + 0.5 * [lsearch {A B C D} $base]}]
    lappend xs [dict get $strap_x $base]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$y + 0.13}]
    via2 [dict get $strap_x $base] $y
}

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------
# Pads are full gate length, so active pads are joined by filling the
# 0.29 um gaps, and a dummy's pad keeps its gap to them.
proc pad_y {row} {
    global bottoms sides width
    if {[lindex $sides $row] eq "up"} {
        return [expr {[lindex $bottoms $row] + $width + 0.32}]
    }
    return [expr {[lindex $bottoms $row] - 0.32}]
}

proc gate_bar {row} {
    global pitch length centre
    set y [pad_y $row]
    set active {}
    foreach {x base} [fingers $row] {
        lappend active $x
    }
    set active [lsort -real $active]
    if {$row == $centre} {
        set pieces [list [lrange $active 0 13] [lrange $active 14 end]]
    } else {
        set pieces [list $active]
    }
    foreach piece $pieces {
        set x1 [expr {[lindex $piece 0] * $pitch - $length / 2}]
        set x2 [expr {[lindex $piece end] * $pitch + $length / 2}]
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        mcon [expr {$x1 + 0.3}] $y
    }
}

# Dummy gates of the outer rows, tied to the outer vdd terminal
proc vdd_dummies {row} {
    global pitch length width bottoms
    set y [pad_y $row]
    set low [lindex $bottoms $row]
    foreach side {-1 1} {
        set outer [expr {$side * 16 * $pitch}]
        set inner [expr {$side * (14.5 * $pitch - $length / 2)}]
        rect li $inner [expr {$y - 0.085}] [expr {$outer + $side * 0.085}] [expr {$y + 0.085}]
        rect li [expr {$outer - 0.085}] [expr {min($y, $low)}] [expr {$outer + 0.085}] [expr {max($y, $low + $width)}]
    }
}

foreach row {0 1 2 4 5 6} {
    gate_bar $row
    vdd_dummies $row
}
gate_bar $centre

# Centre row dummies, each tied to the drain that it ends
set y [pad_y $centre]
foreach {outer dummy} {-16.5 -16 -0.5 -1 0.5 1 16.5 16} {
    set x [expr {$outer * $pitch}]
    set gate [expr {$dummy * $pitch}]
    rect li [expr {$x - 0.085}] [expr {[lindex $bottoms $centre] + $width}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {min($x - 0.085, $gate - $length / 2)}] [expr {$y - 0.085}] \
        [expr {max($x + 0.085, $gate + $length / 2)}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# Bias and supply columns
# ----------------------------------------------------------------------------
# pbias joins every contact row in a metal 3 strap over the array's centre,
# so that none of its wiring lies near the well's edge. vdd reaches the right
# column through the n-taps, and from the rows whose diffusion faces another
# row's gates through a metal 1 rail beside that row's pbias line.
set bottom [expr {[lindex $bottoms 0] - 0.68}]
set top    [expr {[lindex $bottoms end] + $width + 0.68}]

foreach row {0 2 3 4 5} {
    set y [pad_y $row]
    rect m1 [expr {-16 * $pitch}] [expr {$y - 0.115}] [expr {16 * $pitch}] [expr {$y + 0.115}]
    via1 0 $y h
    via2 0 $y
}
rect m3 -0.165 $bottom 0.165 $top
rect m1 [expr {$column - 0.15}] $bottom [expr {$column + 0.15}] $top

proc tap {y} {
    global edge column
    rect nsd [expr {-$edge}] [expr {$y - 0.205}] [expr {$column + 0.205}] [expr {$y + 0.205}]
    rect nsc [expr {-$edge + 0.12}] [expr {$y - 0.085}] [expr {$column - 0.12}] [expr {$y + 0.085}]
    rect li [expr {-$edge}] [expr {$y - 0.085}] [expr {$column + 0.145}] [expr {$y + 0.085}]
    mcon $column $y v
}

proc sources {row y layer} {
    global bottoms width pitch
    set low [lindex $bottoms $row]
    set end [expr {$y < $low ? $low : $low + $width}]
    set half [expr {$layer eq "li" ? 0.085 : 0.115}]
    dict for {t net} [terminals $row] {
        if {$net ne "vdd"} continue
        set x [expr {$t * $pitch}]
        rect $layer [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
    }
}

# Taps below row 0, between rows 2 and 3 and above row 6. The outer ones
# also keep the outer rows' summing tracks from the substrate beyond the
# well, with metal 2 on vdd over them.
foreach {row y} [list 0 [expr {$bottom + 0.205}] 2 [expr {[lindex $bottoms 3] - 0.475}] 6 [expr {$top - 0.205}]] {
    tap $y
    sources $row $y li
    if {$row == 2} {
        sources 3 $y li
    } else {
        rect m2 [expr {-$column + 0.4}] [expr {$y - 0.2}] [expr {$column + 0.18}] [expr {$y + 0.2}]
        via1 $column $y
    }
}

# Rails where a row's diffusion faces the gates of another
foreach {gates facing} {2 1 3 4 4 5} {
    set low [lindex $bottoms $facing]
    set side [expr {$low < [lindex $bottoms $gates] ? -1 : 1}]
    set y [expr {[pad_y $gates] + $side * 0.375}]
    rect m1 [expr {-16 * $pitch - 0.115}] [expr {$y - 0.1}] [expr {$column + 0.15}] [expr {$y + 0.1}]
    sources $facing $y m1
}

# ----------------------------------------------------------------------------
# Straps, well and ports
# ----------------------------------------------------------------------------
dict for {base x} $strap_x {
    rect m3 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] $top
}
rect nwell [expr {-$column - 0.6}] [expr {$bottom - 0.18}] [expr {$column + 0.6}] [expr {$top + 0.18}]

pin vdd   metal1 [expr {$column - 0.15}] [expr {$top - 0.6}] [expr {$column + 0.15}] $top 1
pin pbias metal3 -0.165 [expr {$top - 0.6}] 0.165 $top 2
foreach base {A B C D} net {sum0 sum1 sum2 sum3} index {3 4 5 6} {
    set x [dict get $strap_x $base]
    pin $net metal3 [expr {$x - 0.165}] [expr {$top - 0.6}] [expr {$x + 0.165}] $top $index
}

gds write dist_mirror
quit -noprompt

# ============================================================================
# dist_mirror.tcl  common-centroid layout of the distribution mirror
# ============================================================================

set fingers 104
set rows    13
set columns 32
set pitch   2.9
set height  10.0
set track   0.56

# Every row runs ABCD DCBA, so each base is centred in every row and holds
# the same share of it. Rows relabel the bases in turn from the edges inwards,
# mirrored about the centre row, so every base also visits every column.
set pattern {0 1 2 3 3 2 1 0}
if {$rows * $columns != 4 * $fingers || $columns % 8} {
    error "the array does not hold four sets of $fingers fingers in whole patterns"
}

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

proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc device {name args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$args nf 1 guard 0
    select cell $name
    set cell [instance list celldef]
    delete
    return $cell
}

# Tap band with n+ diffusion, contacts and local interconnect
proc tap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
        rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.06}] [expr {$x + 0.145}] [expr {$y2 - 0.06}]
    }
}

# ----------------------------------------------------------------------------
# Base of each slot
# ----------------------------------------------------------------------------
proc base_of {row column} {
    global pattern rows
    set offset [expr {min($row, $rows - 1 - $row) % 4}]
    return [expr {([lindex $pattern [expr {$column % 8}]] + $offset) % 4}]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
load dist_mirror
set mirror       [device mirror w 2 l 2 topc 1 botc 0]
set cascode      [device cascode w 1 l 1 topc 0 botc 1 viagate 0]
set mirror_dummy [device mirror_dummy w 2 l 2 topc 0 botc 1]
set cascode_dummy [device cascode_dummy w 1 l 1 topc 1 botc 0]

# Row geometry, relative to the mirror origin of each row
set cascode_y -4.54
set src_y     -1.75
set base_y    -5.65
set vdd_y     -0.18
set pbias_y    1.14
set pcasc_y   -5.18
set tap_y     -8.2

set left        -2.2
set ring_left   -3.4
set ring_right  [expr {($columns + 1) * $pitch + 2.99}]
set top          2.0
set bottom      [expr {-($rows - 1) * $height + $tap_y}]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
for {set i 0} {$i < $rows} {incr i} {
    set y0 [expr {-$i * $height}]
    set yc [expr {$y0 + $cascode_y}]

    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [expr {$c * $pitch}]
        set k dummy
        if {$c > 0 && $c <= $columns} {
            set k [base_of $i [expr {$c - 1}]]
        }

        if {$k eq "dummy"} {
            # Gate, source and drain of both dummies to vdd
            place $mirror_dummy $x [expr {$y0 - 0.36}]
            place $cascode_dummy [expr {$x + 0.5}] [expr {$yc + 0.36}]
            rect m1 [expr {$x - 1.26}] [expr {$yc - 0.32}] [expr {$x + 1.26}] [expr {$y0 + 0.82}]
        } else {
            place $mirror $x $y0
            place $cascode [expr {$x + 0.5}] $yc

            # Mirror drain to cascode source, tapped onto its source track
            rect m1 [expr {$x + 1.03}] [expr {$yc + 0.6}] [expr {$x + 1.26}] [expr {$y0 - 1.1}]
            cut via1 [expr {$x + 1.145}] [expr {$y0 + $src_y - $k * $track}]

            # Cascode drain down to its base track
            set yb [expr {$y0 + $base_y - $k * $track}]
            rect m1 [expr {$x - 0.26}] [expr {$yb - 0.13}] [expr {$x - 0.03}] [expr {$yc - 0.25}]
            cut via1 [expr {$x - 0.145}] $yb
        }
        cut via1 [expr {$x - 1.145}] [expr {$y0 + $vdd_y}]
    }

    # Gate straps, converted to metal 2 inside the ring
    set last [expr {($columns + 1) * $pitch + 1.3}]
    rect m1 [expr {$left - 0.18}] [expr {$y0 + 1.025}] $last [expr {$y0 + 1.255}]
    cut via1 $left [expr {$y0 + $pbias_y}]
    rect li [expr {$left - 0.15}] [expr {$yc - 0.725}] $last [expr {$yc - 0.555}]
    cut mcon $left [expr {$y0 + $pcasc_y}]
    cut via1 $left [expr {$y0 + $pcasc_y}]

    # Supply rail over the mirror row, tied to the ring on both sides
    rect m2 $ring_left [expr {$y0 - 0.5}] [expr {$ring_right + 0.41}] [expr {$y0 + 0.14}]
    cut via1 [expr {$ring_left + 0.205}] [expr {$y0 + $vdd_y}]
    cut via1 [expr {$ring_right + 0.205}] [expr {$y0 + $vdd_y}]

    tap $ring_left [expr {$y0 + $tap_y}] [expr {$ring_right + 0.41}] [expr {$y0 + $tap_y + 0.41}]
}

# ----------------------------------------------------------------------------
# Tap ring and well
# ----------------------------------------------------------------------------
tap $ring_left $top [expr {$ring_right + 0.41}] [expr {$top + 0.41}]
tap $ring_left $bottom [expr {$ring_left + 0.41}] [expr {$top + 0.41}]
tap $ring_right $bottom [expr {$ring_right + 0.41}] [expr {$top + 0.41}]
rect nwell [expr {$ring_left - 0.3}] [expr {$bottom - 0.3}] \
    [expr {$ring_right + 0.71}] [expr {$top + 0.71}]

# ----------------------------------------------------------------------------
# Metal 3 buses and ports
# ----------------------------------------------------------------------------
set bus_top [expr {$top + 1.5}]
set bus_bottom $bottom

proc bus {name x {port 0}} {
    global bus_top bus_bottom
    rect m3 [expr {$x - 0.3}] $bus_bottom [expr {$x + 0.3}] $bus_top
    if {$port} {
        box values [um [expr {$x - 0.3}]] [um [expr {$bus_top - 0.6}]] \
            [um [expr {$x + 0.3}]] [um $bus_top]
        label $name c metal3
        port make $port
    }
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    cut via2 $x1 $y
}

set outer_left  [expr {$ring_left - 1.0}]
set outer_right [expr {$ring_right + 1.41}]
set span_right  [expr {$columns * $pitch + 1.5}]

bus vdd $outer_right 1
bus pbias $outer_left 2
bus pcasc [expr {$outer_left - 1.2}] 3
for {set k 0} {$k < 4} {incr k} {
    bus base$k [expr {$outer_right + 1.2 * ($k + 1)}] [expr {$k + 4}]
    bus src$k [expr {$outer_left - 1.2 * ($k + 2)}]
}

for {set i 0} {$i < $rows} {incr i} {
    set y0 [expr {-$i * $height}]
    track $outer_right $ring_right [expr {$y0 + $vdd_y}]
    track $outer_left $left [expr {$y0 + $pbias_y}]
    track [expr {$outer_left - 1.2}] $left [expr {$y0 + $pcasc_y}]
    for {set k 0} {$k < 4} {incr k} {
        track [expr {$outer_left - 1.2 * ($k + 2)}] $span_right [expr {$y0 + $src_y - $k * $track}]
        track [expr {$outer_right + 1.2 * ($k + 1)}] [expr {$pitch - 0.3}] [expr {$y0 + $base_y - $k * $track}]
    }
}

gds write dist_mirror
quit -noprompt

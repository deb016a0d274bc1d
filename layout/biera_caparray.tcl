set cell biera_caparray
set out build/gds/$cell.gds

# site grid
# a unit's m3 bottom plate is 4.86 x 3.4 um around its origin, the capm and the m4 top plate sit
# left of the origin and the generator's bottom-plate contact (via3 and an m4 strip) on its right
set pitch_x 6.26
set pitch_y 4.8
set plate_x 2.43
set plate_y 1.7
set pad_x -0.73
set tap_x 1.35
set ncol 17
set nrow 16
set halves {ap an bp bn}
set boundary_gap 1.6

# box values takes internal units of 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc site_x {column} {
    return [expr {$column * $::pitch_x}]
}

# rows 3 and 4, and 11 and 12, are where array A meets array B
proc site_y {row} {
    set y [expr {$row * $::pitch_y}]
    foreach edge {4 12} {
        if {$row >= $edge} {
            set y [expr {$y + $::boundary_gap}]
        }
    }
    return $y
}

# even columns face left, odd ones are mirrored, so top plates face top plates and bottom-plate
# contacts face bottom-plate contacts across every gap; the left ring column faces left too
proc mirrored {column} {
    return [expr {$column != -1 && $column % 2 != 0}]
}

proc side {column} {
    return [expr {[mirrored $column] ? -1 : 1}]
}

proc place {name column row} {
    set x [site_x $column]
    set y [site_y $row]
    set x1 [grid [expr {$x - $::plate_x}]]
    set y1 [grid [expr {$y - $::plate_y}]]
    box values $x1 $y1 $x1 $y1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3 l 3 nx 1 ny 1
    if {[mirrored $column]} {
        select cell $name
        sideways
        select clear
    }
}

# floorplan
# each half-array owns four whole rows in two pairs mirrored about the centre, and a unit at
# (column, row) is paired with (16 - column, 15 - row), so every group has its centroid at the
# array centre; sx, a single unit, sits at the centre column with the spare dummy as its pair
# the inner pair of rows holds s0 to s2 and eight cf units, the outer pair s3 to s6 and two
# array A takes the outer eight rows and array B the inner eight, so that a summing strap never
# runs beside the other array's bottom plates, which sit on the amplifier outputs while it amplifies
proc half_of {row} {
    set depth [expr {min($row, 15 - $row)}]
    return [lindex $::halves [expr {2 * ($depth / 4) + $depth % 2}]]
}

proc inner {row} {
    return [expr {min($row, 15 - $row) % 4 >= 2}]
}

proc net_at {column row} {
    set lower [expr {$row < 8}]
    if {!$lower} {
        set column [expr {16 - $column}]
    }
    if {[inner $row]} {
        if {$column == 8} {
            return [expr {$lower ? "sx" : "spare"}]
        }
        set order {s0 s1 s2 cf}
    } else {
        if {$column == 8} {
            return cf
        }
        set order {s3 s4 s5 s6}
    }
    set slot [expr {$column < 8 ? $column : $column - 1}]
    return [lindex $order [expr {$slot % 4}]]
}

proc tracks {row} {
    if {[inner $row]} {
        return {s0 s1 s2 vss cf vss sx}
    }
    return {s3 s4 s5 vss cf vss s6}
}

proc track_y {row net} {
    set index [lsearch [tracks $row] $net]
    return [expr {[site_y $row] + ($index - 3) * 0.44}]
}

load $cell -silent
units internal

# units
set count [dict create]
for {set row 0} {$row < $nrow} {incr row} {
    set half [half_of $row]
    for {set column 0} {$column < $ncol} {incr column} {
        set net [net_at $column $row]
        if {$net eq "spare"} {
            place spare_${half} $column $row
            continue
        }
        set key ${half}_$net
        dict incr count $key
        place ${key}_[dict get $count $key] $column $row
    }
}

# ring of dummies
for {set column -1} {$column <= $ncol} {incr column} {
    place ring_s$column $column -1
    place ring_n$column $column $nrow
}
for {set row 0} {$row < $nrow} {incr row} {
    place ring_w$row -1 $row
    place ring_e$row $ncol $row
}

# vss shields in m2 over every gap between columns, joined above and below the ring
# the bottom-plate tracks run in m1 beneath them and beneath the plates, so that no summing-node
# metal sees a track; m3 is kept to the plates, because capm wants 1.34 um to any other m3
set left [expr {[site_x -1] - $pitch_x / 2.0}]
set right [expr {[site_x $ncol] + $pitch_x / 2.0}]
set bottom [expr {[site_y -1] - $pitch_y / 2.0}]
set top [expr {[site_y $nrow] + $pitch_y / 2.0}]
for {set column -1} {$column <= $ncol + 1} {incr column} {
    set x [expr {[site_x $column] - $pitch_x / 2.0}]
    rect metal2 [expr {$x - 0.9}] [expr {$bottom - 0.4}] [expr {$x + 0.9}] [expr {$top + 0.4}]
}
foreach y [list $bottom $top] {
    rect metal2 [expr {$left - 0.9}] [expr {$y - 0.4}] [expr {$right + 0.9}] [expr {$y + 0.4}]
}

# a plate contact: via2 from the plate and via1 to the track beside it
proc tap {column row y} {
    set x [expr {[site_x $column] + [side $column] * $::tap_x}]
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    cut via2 [expr {$x + [side $column] * 0.25}] $y 0.4
    return [expr {$x - [side $column] * 0.25}]
}

# dummy bottom plates to the nearest shield
proc tie_plate {column row} {
    set y [site_y $row]
    tap $column $row $y
    set x [expr {[site_x $column] + [side $column] * $::tap_x}]
    set gap [expr {[site_x $column] + [side $column] * $::pitch_x / 2.0}]
    rect metal2 [expr {min($x, $gap)}] [expr {$y - 0.2}] [expr {max($x, $gap)}] [expr {$y + 0.2}]
}
for {set column -1} {$column <= $ncol} {incr column} {
    tie_plate $column -1
    tie_plate $column $nrow
}
for {set row 0} {$row < $nrow} {incr row} {
    tie_plate -1 $row
    tie_plate $ncol $row
    for {set column 0} {$column < $ncol} {incr column} {
        if {[net_at $column $row] eq "spare"} {
            tie_plate $column $row
        }
    }
}

# bottom-plate buses in m2, right of the array, cf between vss lines
set bus_x [expr {$right + 3.0}]
set bus_pitch 0.8
set port_y [expr {$bottom - 3.0}]
set bus [dict create]
foreach half $halves {
    foreach net {s0 s1 s2 s3 s4 s5 s6 sx vss_a cf vss_b} {
        dict set bus ${half}_$net $bus_x
        set bus_x [expr {$bus_x + $bus_pitch}]
    }
}
set bus_end [expr {$bus_x - $bus_pitch}]

# rows of the core
for {set row 0} {$row < $nrow} {incr row} {
    set half [half_of $row]
    set y [site_y $row]

    # tracks in m1 under the plates, out to the buses
    set index 0
    foreach net [tracks $row] {
        set ty [expr {$y + ($index - 3) * 0.44}]
        incr index
        if {$net eq "sx" && $row >= 8} {
            continue
        }
        if {$net eq "vss"} {
            set x2 [expr {$bus_end + 0.2}]
        } else {
            set x2 [expr {[dict get $bus ${half}_$net] + 0.2}]
        }
        rect metal1 [expr {[site_x 0] - 2.0}] [expr {$ty - 0.13}] $x2 [expr {$ty + 0.13}]
    }

    # each plate down to its track
    for {set column 0} {$column < $ncol} {incr column} {
        set net [net_at $column $row]
        if {$net ne "spare"} {
            set ty [track_y $row $net]
            set x [tap $column $row $ty]
            rect via1 [expr {$x - 0.2}] [expr {$ty - 0.13}] [expr {$x + 0.2}] [expr {$ty + 0.13}]
        }
    }

    # vss tracks to every shield and vss bus line
    foreach ty [list $y [expr {$y + 0.88}]] {
        for {set column 1} {$column <= $ncol + 1} {incr column} {
            set x [expr {[site_x $column] - $pitch_x / 2.0}]
            rect via1 [expr {$x - 0.2}] [expr {$ty - 0.13}] [expr {$x + 0.2}] [expr {$ty + 0.13}]
        }
        foreach half_bus $halves {
            foreach shield {vss_a vss_b} {
                set x [dict get $bus ${half_bus}_$shield]
                rect via1 [expr {$x - 0.2}] [expr {$ty - 0.13}] [expr {$x + 0.2}] [expr {$ty + 0.13}]
            }
        }
    }

    # track ends on their buses
    foreach net [tracks $row] {
        if {$net eq "vss" || $net eq "sx" && $row >= 8} {
            continue
        }
        set x [dict get $bus ${half}_$net]
        set ty [track_y $row $net]
        rect via1 [expr {$x - 0.2}] [expr {$ty - 0.13}] [expr {$x + 0.2}] [expr {$ty + 0.13}]
    }
}

# bus lines, labelled at their lower ends
dict for {key x} $bus {
    if {[string match *vss* $key]} {
        rect metal2 [expr {$x - 0.2}] $port_y [expr {$x + 0.2}] [expr {$top + 0.4}]
        continue
    }
    set half [lindex [split $key _] 0]
    set net [lindex [split $key _] 1]
    set last 0
    for {set row 0} {$row < $nrow} {incr row} {
        if {[half_of $row] eq $half && [lsearch [tracks $row] $net] >= 0} {
            set last $row
        }
    }
    set y2 [expr {[site_y $last] + 1.5}]
    rect metal2 [expr {$x - 0.2}] $port_y [expr {$x + 0.2}] $y2
    pin ${net}_$half metal2 [expr {$x - 0.2}] $port_y [expr {$x + 0.2}] [expr {$port_y + 0.4}]
}
rect metal2 $right [expr {$top - 0.4}] [expr {$bus_end + 0.2}] [expr {$top + 0.4}]

# summing nodes: an m5 strap along each core row, on its own top plates, to an m4 bus on the left
set sum_x [expr {$left - 3.0}]
set sum [dict create]
foreach half $halves {
    dict set sum $half $sum_x
    set sum_x [expr {$sum_x - 3.2}]
}
for {set row 0} {$row < $nrow} {incr row} {
    set half [half_of $row]
    set y [site_y $row]
    set x1 [expr {[dict get $sum $half] - 0.8}]
    rect metal5 $x1 [expr {$y - 0.8}] [expr {[site_x $ncol] + $plate_x}] [expr {$y + 0.8}]
    cut via4 [dict get $sum $half] $y 1.18
    for {set column 0} {$column < $ncol} {incr column} {
        if {[net_at $column $row] ne "spare"} {
            cut via4 [expr {[site_x $column] + [side $column] * $pad_x}] $y 1.18
        }
    }
}
dict for {half x} $sum {
    set last 0
    for {set row 0} {$row < $nrow} {incr row} {
        if {[half_of $row] eq $half} {
            set last $row
        }
    }
    rect metal4 [expr {$x - 0.8}] $port_y [expr {$x + 0.8}] [expr {[site_y $last] + 0.8}]
    pin top_$half metal4 [expr {$x - 0.8}] $port_y [expr {$x + 0.8}] [expr {$port_y + 0.8}]
}

# every cf unit's bottom-plate strip is widened under the strap, which adds a drawn coupling of
# about 0.16 fF from each summing node to its cf; with the wiring alone the ratio sits at 5.70
set trim 0.2
for {set row 0} {$row < $nrow} {incr row} {
    for {set column 0} {$column < $ncol} {incr column} {
        if {[net_at $column $row] eq "cf"} {
            set x1 [expr {[site_x $column] + [side $column] * 2.41}]
            set x2 [expr {$x1 + [side $column] * $trim}]
            rect metal4 [expr {min($x1, $x2)}] [expr {[site_y $row] - 0.8}] [expr {max($x1, $x2)}] [expr {[site_y $row] + 0.8}]
        }
    }
}

# dummy top plates: m4 buses at both sides, m5 straps along the ring rows
foreach x [list $left $right] {
    rect metal4 [expr {$x - 0.6}] [expr {[site_y -1] - 0.8}] [expr {$x + 0.6}] [expr {[site_y $nrow] + 0.8}]
}
for {set row 0} {$row < $nrow} {incr row} {
    set y [site_y $row]
    rect metal4 [expr {$left}] [expr {$y - 0.5}] [expr {[site_x -1] - 1.5}] [expr {$y + 0.5}]
    rect metal4 [expr {[site_x $ncol] + 1.5}] [expr {$y - 0.5}] $right [expr {$y + 0.5}]
}
foreach row [list -1 $nrow] {
    set y [site_y $row]
    rect metal5 [expr {$left - 0.8}] [expr {$y - 0.8}] [expr {$right + 0.8}] [expr {$y + 0.8}]
    cut via4 $left $y 1.18
    cut via4 $right $y 1.18
    for {set column -1} {$column <= $ncol} {incr column} {
        cut via4 [expr {[site_x $column] + [side $column] * $pad_x}] $y 1.18
    }
}

# the spare dummies reach the left bus in m4 along the gap above their row
for {set row 0} {$row < $nrow} {incr row} {
    for {set column 0} {$column < $ncol} {incr column} {
        if {[net_at $column $row] ne "spare"} {
            continue
        }
        set x [expr {[site_x $column] + [side $column] * $pad_x}]
        set y [expr {([site_y $row] + [site_y [expr {$row + 1}]]) / 2.0}]
        rect metal4 [expr {$x - 0.3}] [site_y $row] [expr {$x + 0.3}] [expr {$y + 0.2}]
        rect metal4 $left [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
}

# vss shields in m4 and m5 where array A meets array B, tied down to the m2 shields at the right
foreach row {4 12} {
    set y [expr {([site_y [expr {$row - 1}]] + [site_y $row]) / 2.0}]
    set x [expr {$right + 2.0}]
    rect metal4 [expr {$left + 1.0}] [expr {$y - 0.8}] [expr {$right - 1.0}] [expr {$y + 0.8}]
    rect metal5 [expr {$left + 1.0}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    for {set column 0} {$column < $ncol} {incr column 4} {
        cut via4 [site_x $column] $y 1.18
    }
    rect metal2 $right [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut via2 $x $y 0.6
    cut via3 $x $y 0.6
    cut via4 $x $y 1.18
}

pin dmy metal4 [expr {$left - 0.6}] [expr {[site_y -1] - 0.8}] [expr {$left + 0.6}] [expr {[site_y -1] + 0.4}]
pin vss metal2 [expr {$right - 0.9}] [expr {$bottom - 0.4}] [expr {$right + 0.9}] [expr {$bottom + 0.4}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt

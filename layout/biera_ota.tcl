set cell biera_ota
set out build/gds/$cell.gds

set gap 2.6
set exit 0.7
set wide 3.0
set pitch 0.9
set trunk_pitch 1.2
set power_width 2.0

# box values takes internal units of 5 nm
proc u {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 is drawn longer than wide, so that the 0.085 um end enclosure holds on both metals
proc via {layer x y} {
    switch $layer {
        via1 { set hx 0.13; set hy 0.16 }
        via1w { set layer via1; set hx 0.16; set hy 0.13 }
        default { set hx 0.2; set hy 0.2 }
    }
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bounds {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# floorplan
# each row names the supply of its ring rail, then its devices left to right: name, kind,
# generator parameters, nets. mos nets are {a b gate}, a on the even source and drain strips;
# res nets {top bottom}; cap nets {top bottom}
set rows {
    {vss {
        {xnb2 nfet_01v8 {w 16 l 8 nf 1} {vss vbp ibias}}
        {xnb1 nfet_01v8 {w 16 l 8 nf 1} {vss ibias ibias}}
        {xnfa_1 nfet_01v8 {w 12 l 8 nf 1} {vss o1a nfix}}
        {xnfb_1 nfet_01v8 {w 12 l 8 nf 1} {vss o1b nfix}}
        {xnd nfet_01v8 {w 16 l 8 nf 1} {vss nfix nfix}}
        {xnfb_2 nfet_01v8 {w 12 l 8 nf 1} {vss o1b nfix}}
        {xnfa_2 nfet_01v8 {w 12 l 8 nf 1} {vss o1a nfix}}
        {xnca_1 nfet_01v8_lvt {w 4 l 2 nf 1} {vss o1a emir}}
        {xncb_1 nfet_01v8_lvt {w 4 l 2 nf 1} {vss o1b emir}}
        {xne1 nfet_01v8_lvt {w 4 l 2 nf 2} {vss emir emir}}
        {xncb_2 nfet_01v8_lvt {w 4 l 2 nf 1} {vss o1b emir}}
        {xnca_2 nfet_01v8_lvt {w 4 l 2 nf 1} {vss o1a emir}}
        {xne2 nfet_01v8_lvt {w 4 l 2 nf 2} {vss eref eref}}
    }}
    {vss {
        {xrza res_high_po_0p35 {l 3} {o1a za}}
        {xn6a_1 nfet_01v8_lvt {w 10 l 0.75 nf 6} {vss outp o1a}}
        {xn6b_1 nfet_01v8_lvt {w 10 l 0.75 nf 6} {vss outn o1b}}
        {xn6b_2 nfet_01v8_lvt {w 10 l 0.75 nf 6} {vss outn o1b}}
        {xn6a_2 nfet_01v8_lvt {w 10 l 0.75 nf 6} {vss outp o1a}}
        {xrzb res_high_po_0p35 {l 3} {o1b zb}}
        {xsa1n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rao vcm cm_charge}}
        {xsa2n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rag vref cm_charge}}
        {xsa3n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rao outp cm_share}}
        {xsa4n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rag vcmfb cm_share}}
        {xsb4n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rbg vcmfb cm_share}}
        {xsb3n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rbo outn cm_share}}
        {xsb2n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rbg vref cm_charge}}
        {xsb1n nfet_01v8_lvt {w 1 l 0.35 nf 1} {rbo vcm cm_charge}}
        {xda nfet_01v8_lvt {w 0.42 l 0.35 nf 1} {rag rag cm_charge_b}}
        {xdc nfet_01v8_lvt {w 0.42 l 0.35 nf 1} {vcmfb vcmfb cm_share_b}}
        {xdb nfet_01v8_lvt {w 0.42 l 0.35 nf 1} {rbg rbg cm_charge_b}}
    }}
    {vdd {
        {xrpc_1 res_high_po_0p35 {l 22.5 guard 0} {vref rpc}}
        {xrpc_2 res_high_po_0p35 {l 22.5 guard 0} {vss rpc}}
        {xd1_1 pfet_01v8_lvt {w 25 l 2 nf 1} {vdd vdd vdd}}
        {xp1a_1 pfet_01v8_lvt {w 25 l 2 nf 2} {tail d1a inp}}
        {xp1b_1 pfet_01v8_lvt {w 25 l 2 nf 2} {tail d1b inn}}
        {xp1b_2 pfet_01v8_lvt {w 25 l 2 nf 2} {tail d1b inn}}
        {xp1a_2 pfet_01v8_lvt {w 25 l 2 nf 2} {tail d1a inp}}
        {xd1_2 pfet_01v8_lvt {w 25 l 2 nf 1} {vdd vdd vdd}}
        {xp2a_1 pfet_01v8_lvt {w 10 l 1 nf 4} {d1a o1a vref}}
        {xp2b_1 pfet_01v8_lvt {w 10 l 1 nf 4} {d1b o1b vref}}
        {xp2b_2 pfet_01v8_lvt {w 10 l 1 nf 4} {d1b o1b vref}}
        {xp2a_2 pfet_01v8_lvt {w 10 l 1 nf 4} {d1a o1a vref}}
    }}
    {vdd {
        {xp7a_1 pfet_01v8_lvt {w 8 l 4 nf 7} {vdd outp vbp}}
        {xp7b_1 pfet_01v8_lvt {w 8 l 4 nf 7} {vdd outn vbp}}
        {xp0 pfet_01v8_lvt {w 8 l 4 nf 8} {vdd tail vbp}}
        {xp7b_2 pfet_01v8_lvt {w 8 l 4 nf 7} {vdd outn vbp}}
        {xp7a_2 pfet_01v8_lvt {w 8 l 4 nf 7} {vdd outp vbp}}
    }}
    {vdd {
        {xppc pfet_01v8_lvt {w 8 l 4 nf 1} {vdd vref vbp}}
        {xpb pfet_01v8_lvt {w 8 l 4 nf 2} {vdd vbp vbp}}
        {xpd pfet_01v8_lvt {w 8 l 4 nf 2} {vdd nfix vbp}}
        {xpet pfet_01v8_lvt {w 8 l 4 nf 2} {vdd etail vbp}}
        {xpe1 pfet_01v8_lvt {w 8 l 2 nf 2} {etail emir vcmfb}}
        {xpe2 pfet_01v8_lvt {w 8 l 2 nf 2} {etail eref vref}}
        {xsa1p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rao vcm cm_charge_b}}
        {xsa2p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rag vref cm_charge_b}}
        {xsa3p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rao outp cm_share_b}}
        {xsa4p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rag vcmfb cm_share_b}}
        {xsb4p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rbg vcmfb cm_share_b}}
        {xsb3p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rbo outn cm_share_b}}
        {xsb2p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rbg vref cm_charge_b}}
        {xsb1p pfet_01v8_lvt {w 2 l 0.35 nf 1} {rbo vcm cm_charge_b}}
    }}
    {none {
        {xcca cap_mim_m3_1 {w 14 l 14} {za outp}}
        {xcsa cap_mim_m3_1 {w 10 l 10} {vcmfb outp}}
        {xcra cap_mim_m3_1 {w 10 l 10} {rag rao}}
        {xcrb cap_mim_m3_1 {w 10 l 10} {rbg rbo}}
        {xcsb cap_mim_m3_1 {w 10 l 10} {vcmfb outn}}
        {xccb cap_mim_m3_1 {w 14 l 14} {zb outn}}
    }}
}

set ports {vdd vss inp inn outp outn vcm ibias cm_share cm_share_b cm_charge cm_charge_b}

# track order in every channel, bottom up, and trunk order from the rows outward
# the cmfb clocks keep to the bottom of a channel and the outside of the trunks, a supply
# between them and the rest, because 1 fF from a clock edge onto vcmfb, rag or rbg moves the
# output common mode by about 4 mV; outp and outn flank those nodes alike, so that a
# differential swing couples no common mode into vcmfb
set rank {cm_share 0 cm_share_b 0 cm_charge 0 cm_charge_b 0 vss 1 vdd 1
    outp 3 rao 4 rag 5 vcmfb 6 rbg 7 rbo 8 outn 9}

proc rank_of {net} {
    if {[dict exists $::rank $net]} {
        return [dict get $::rank $net]
    }
    return 2
}

proc by_rank {a b} {
    return [expr {[rank_of $a] - [rank_of $b]}]
}

load $cell -silent
units internal

# risers: net, x, start y; each rises on metal 3 to the channel above its row
proc riser {net x y} {
    lappend ::risers [list $net $x $y]
}

# a mos device: strips alternate a, b; a leaves on metal 2 to the left, b to the right,
# and the gate leaves upward from a metal 1 bar over the top gate contacts
# a device with a and b on one net rises once, further out: along a cmfb dummy, two risers
# beside its clock riser coupled 1.4 fF, more than the dummy's own channel charge
proc draw_mos {name width length fingers nets} {
    lassign [bounds $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set step [expr {$length + 0.29}]
    set half [expr {$width / 2.0}]
    lassign $nets net_a net_b net_gate

    # one finger: both leads at mid height, on vias turned across the strip
    set cut via1
    if {$fingers == 1} {
        set ya $cy
        set yb $cy
        set cut via1w
    } elseif {$width >= 1.5} {
        set ya [expr {$cy + $width / 4.0}]
        set yb [expr {$cy - $width / 4.0}]
    } else {
        set ya [expr {$cy + 0.22}]
        set yb [expr {$cy - 0.22}]
    }
    set xa [expr {$x1 - $::exit}]
    set xb [expr {$x2 + $::exit}]
    set shorted [expr {$net_a eq $net_b}]
    if {$shorted} {
        set xa [expr {$x1 - $::exit - $::wide}]
    }
    set last_a $cx
    set first_b $cx
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + ($k - $fingers / 2.0) * $step}]
        if {$k % 2 == 0} {
            via $cut $x $ya
            set last_a $x
        } else {
            via $cut $x $yb
            if {$k == 1} {
                set first_b $x
            }
        }
    }
    hwire metal2 [expr {$xa - 0.2}] [expr {$last_a + 0.13}] $ya 0.32
    via via2 $xa $ya
    riser $net_a $xa $ya
    if {$shorted} {
        hwire metal2 [expr {$xa - 0.2}] [expr {$first_b + 0.13}] $yb 0.32
    } else {
        hwire metal2 [expr {$first_b - 0.13}] [expr {$xb + 0.2}] $yb 0.32
        via via2 $xb $yb
        riser $net_b $xb $yb
    }

    set gx1 [expr {$cx - $fingers / 2.0 * $step + 0.165}]
    set gx2 [expr {$cx + $fingers / 2.0 * $step - 0.165}]
    set gy [expr {$cy + $half + 0.365}]
    rect metal1 $gx1 [expr {$cy + $half + 0.205}] $gx2 [expr {$cy + $half + 0.39}]
    # short gates leave the bottom contacts below the metal 1 minimum area
    if {$length < 1.0} {
        rect metal1 [expr {$gx1 - 0.15}] [expr {$cy - $half - 0.39}] [expr {$gx2 + 0.15}] [expr {$cy - $half - 0.205}]
    }
    set gxv [expr {$cx + ($fingers % 2 == 0 ? $step / 2.0 : 0)}]
    via via1 $gxv $gy
    vwire metal2 $gxv [expr {$gy - 0.16}] [expr {$gy + 0.7}] 0.4
    via via2 $gxv [expr {$gy + 0.5}]
    riser $net_gate $gxv [expr {$gy + 0.5}]
}

# a poly resistor: the top head leaves to the left, the bottom head to the right
proc draw_res {name length nets} {
    lassign [bounds $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    lassign $nets net_top net_bottom
    set yt [expr {$cy + $length / 2.0 + 1.0}]
    set yb [expr {$cy - $length / 2.0 - 1.0}]
    set xa [expr {$x1 - $::exit}]
    set xb [expr {$x2 + $::exit}]
    via via1 $cx $yt
    via via1 $cx $yb
    hwire metal2 [expr {$xa - 0.2}] [expr {$cx + 0.13}] $yt 0.32
    hwire metal2 [expr {$cx - 0.13}] [expr {$xb + 0.2}] $yb 0.32
    via via2 $xa $yt
    via via2 $xb $yb
    riser $net_top $xa $yt
    riser $net_bottom $xb $yb
}

# a mim capacitor: the top plate rises on metal 4 and drops to metal 3 above the bottom plate
proc draw_cap {name nets} {
    lassign [bounds $name] x1 y1 x2 y2
    lassign $nets net_top net_bottom
    set xt [expr {$x1 + 2.0}]
    set xb [expr {$x2 - 3.0}]
    vwire metal4 $xt [expr {$y2 - 1.0}] [expr {$y2 + 3.7}] 0.6
    via via3 $xt [expr {$y2 + 3.5}]
    riser $net_top $xt [expr {$y2 + 3.5}]
    vwire metal3 $xb [expr {$y2 - 0.5}] [expr {$y2 + 0.2}] 0.4
    riser $net_bottom $xb [expr {$y2 - 0.5}]
}

# ring contacts along a device's bottom ring, onto the row's supply rail
proc ring_taps {name} {
    lassign [bounds $name] x1 y1 x2 y2
    set y [expr {$y1 + 0.265}]
    for {set x [expr {$x1 + 0.6}]} {$x <= $x2 - 0.6} {set x [expr {$x + 1.2}]} {
        via via1w $x $y
    }
    return $y
}

# rows, each with its channel of metal 2 tracks above
set x0 0.0
set y 0.0
set channels {}
set rails {}
set right $x0
foreach row_entry $rows {
    lassign $row_entry supply row
    set ::risers {}
    set x $x0
    set rail {}
    foreach device $row {
        lassign $device name type params nets
        set shorted [expr {[lindex $nets 0] eq [lindex $nets 1]}]
        if {$shorted} {
            set x [expr {$x + $::wide}]
        }
        box values [u $x] [u $y] [u $x] [u $y]
        if {[string match cap_* $type]} {
            magic::gencell sky130::sky130_fd_pr__$type $name {*}$params nx 1 ny 1
        } elseif {[string match res_* $type]} {
            magic::gencell sky130::sky130_fd_pr__$type $name w 0.35 {*}$params nx 1 viagb 100
        } else {
            magic::gencell sky130::sky130_fd_pr__$type $name {*}$params guard 1 viagb 100
        }
        lassign [bounds $name] x1 y1 x2 y2
        set x [expr {$x2 + $::gap + ($shorted ? $::wide : 0)}]
        set right [expr {max($right, $x2)}]
    }

    set top $y
    foreach device $row {
        lassign $device name type params nets
        lassign [bounds $name] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        switch -glob $type {
            cap_* { draw_cap $name $nets }
            res_* {
                draw_res $name [dict get $params l] $nets
                if {![dict exists $params guard]} {
                    lappend rail [ring_taps $name]
                }
            }
            default {
                draw_mos $name [dict get $params w] [dict get $params l] [dict get $params nf] $nets
                lappend rail [ring_taps $name]
            }
        }
    }
    if {[llength $rail] > 0} {
        lappend rails [list $supply [lindex $rail 0]]
    }

    set nets {}
    foreach item $::risers {
        set top [expr {max($top, [lindex $item 2] + 0.5)}]
        set net [lindex $item 0]
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort -command by_rank $nets]
    set base [expr {$top + 1.2}]
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$base + $index * $pitch}]
        incr index
    }
    foreach item $::risers {
        lassign $item net x ystart
        set ytrack [dict get $tracks $net]
        vwire metal3 $x [expr {$ystart - 0.2}] [expr {$ytrack + 0.2}] 0.4
        via via2 $x $ytrack
    }
    lappend channels [list $tracks $::risers]
    set y [expr {$base + [llength $nets] * $pitch + 1.2}]
}

# trunks
# a net reaching more than one channel, and every port, gets a metal 3 trunk left of the rows;
# the supplies get wide trunks on both sides
set count [dict create]
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] {
        dict incr count $net
    }
}
set trunk_nets {}
foreach net [dict keys $count] {
    if {$net in {vdd vss}} {
        continue
    }
    if {[dict get $count $net] > 1 || $net in $ports} {
        lappend trunk_nets $net
    }
}
foreach net $ports {
    if {$net ni $trunk_nets && $net ni {vdd vss}} {
        error "port $net has no device"
    }
}
set trunk_x [dict create]
set xt [expr {$x0 - 3.0}]
foreach net [lsort -decreasing -command by_rank $trunk_nets] {
    if {[rank_of $net] == 0 && ![info exists clock_gap]} {
        set xt [expr {$xt - 2.0}]
        set clock_gap 1
    }
    dict set trunk_x $net $xt
    set xt [expr {$xt - $trunk_pitch}]
}
set left_edge [expr {$xt - 1.0}]
dict set trunk_x vss [expr {$left_edge - $power_width / 2.0}]
dict set trunk_x vdd [expr {$left_edge - $power_width * 1.5 - 1.0}]
set right_x(vss) [expr {$right + 3.0 + $power_width / 2.0}]
set right_x(vdd) [expr {$right + 4.0 + $power_width * 1.5}]

# tracks, from the trunk or the leftmost riser to the rightmost riser
set span [dict create]
foreach channel $channels {
    lassign $channel tracks risers
    foreach net [dict keys $tracks] {
        set ytrack [dict get $tracks $net]
        set xs {}
        foreach item $risers {
            if {[lindex $item 0] eq $net} {
                lappend xs [lindex $item 1]
            }
        }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            set xmin [expr {min($xmin, $xt)}]
            via via2 $xt $ytrack
            if {$net in {vdd vss}} {
                set xmax $right_x($net)
                via via2 $right_x($net) $ytrack
            }
            set low [expr {$ytrack - 0.2}]
            set high [expr {$ytrack + 0.2}]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] low0 high0
                set low [expr {min($low, $low0)}]
                set high [expr {max($high, $high0)}]
            }
            dict set span $net [list $low $high]
        }
        hwire metal2 [expr {$xmin - 0.2}] [expr {$xmax + 0.2}] $ytrack 0.4
    }
}

# ring rails
foreach rail $rails {
    lassign $rail net yrail
    set xl [dict get $trunk_x $net]
    hwire metal2 [expr {$xl - 0.2}] [expr {$right_x($net) + 0.2}] $yrail 0.33
    via via2 $xl $yrail
    via via2 $right_x($net) $yrail
    lassign [dict get $span $net] low high
    dict set span $net [list [expr {min($low, $yrail - 0.2)}] [expr {max($high, $yrail + 0.2)}]]
}

foreach net [dict keys $span] {
    lassign [dict get $span $net] low high
    set xt [dict get $trunk_x $net]
    if {$net in {vdd vss}} {
        vwire metal3 $xt [expr {$low - 0.5}] [expr {$high + 0.5}] $power_width
        vwire metal3 $right_x($net) [expr {$low - 0.5}] [expr {$high + 0.5}] $power_width
    } else {
        vwire metal3 $xt $low [expr {$high + 1.0}] 0.4
    }
}

# ports, labelled on their trunks
foreach net $ports {
    lassign [dict get $span $net] low high
    set xt [dict get $trunk_x $net]
    set half [expr {$net in {vdd vss} ? $power_width / 2.0 - 0.1 : 0.1}]
    box values [u [expr {$xt - $half}]] [u [expr {$high + 0.1}]] [u [expr {$xt + $half}]] [u [expr {$high + 0.7}]]
    label $net c metal3
    port make
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt

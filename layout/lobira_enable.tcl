# Lobira channel enable gate layout, written to lobira_enable.mag

# An NMOS row under a PMOS row. Every device takes its gate up and its drain and source down
# on Metal1 and Metal2 to Metal3 tracks beside its row, and the tracks run left to one Metal4
# column per net. The ports are the columns' lower ends, so the channel places the cell flipped.

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Start from empty cells, since load reads back any copy left by an earlier run
foreach file [glob -nocomplain lobira_enable*.mag] {
    file delete $file
}
snap internal

# device cells
proc device_cell {kind width length} {
    global geometry
    set cell [string map {. p} lobira_enable_${kind}_${width}_${length}]
    if {[info exists geometry($cell)]} { return $cell }
    load $cell
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $width l $length nf 1 guard 0 topc 1 botc 0 doports 1 viasrc 0 viadrn 0 viagate 0]]
    select top cell
    set geometry($cell) [list [box values]]
    foreach terminal {D G S} {
        findlabel $terminal
        lappend geometry($cell) [lrange [box values] 0 1]
    }
    select top cell
    erase labels
    save $cell
    load lobira_enable
    return $cell
}

# rows, bottom to top: {width length drain gate source} per device
set nmos_row {
    {0.15 0.13 enb en vss} {0.5 0.13 enable enb vss} {0.5 0.13 enable sleep vss} {0.15 0.13 sel0b sel0 vss}
    {0.15 0.13 sel1b sel1 vss} {0.3 0.13 hib enable hi1} {0.3 0.13 hi1 sel0b hi2} {0.3 0.13 hi2 sel1 vss}
    {0.3 0.13 lob enable lo1} {0.3 0.13 lo1 sel0 lo2} {0.3 0.13 lo2 sel1b vss} {0.3 0.13 ref_en hib refm}
    {0.3 0.13 refm lob vss} {0.15 0.13 ref_hi hib vss}
}
set pmos_row {
    {0.5 0.3 enb en vdda} {1 0.3 mid enb vdda} {1 0.3 enable sleep mid} {0.5 0.3 sel0b sel0 vdda}
    {0.5 0.3 sel1b sel1 vdda} {0.5 0.3 hib enable vdda} {0.5 0.3 hib sel0b vdda} {0.5 0.3 hib sel1 vdda}
    {0.5 0.3 lob enable vdda} {0.5 0.3 lob sel0 vdda} {0.5 0.3 lob sel1b vdda} {0.5 0.3 ref_en hib vdda}
    {0.5 0.3 ref_en lob vdda} {0.5 0.3 ref_hi hib vdda}
}

load lobira_enable
box values 0 0 0 0

set gap 0.6
set pitch 0.5
set tap_height 0.5

# place the rows and collect jumpers
# A jumper is {net x y}: "down" ones end on a track under the row, "up" ones above it.
set y 0.0
set row_index 0
foreach {kind devices} [list nmos $nmos_row pmos $pmos_row] {
    set down_nets {}
    set up_nets {}
    foreach device $devices {
        lassign $device width length drain gate source
        foreach net [list $drain $source] {
            if {[lsearch $down_nets $net] < 0} { lappend down_nets $net }
        }
        if {[lsearch $up_nets $gate] < 0} { lappend up_nets $gate }
    }

    # drain and source tracks, then the tap strip, then the devices
    set index 0
    foreach net [lsort $down_nets] {
        set track($row_index,down,$net) [expr {$y + $index * $pitch}]
        incr index
    }
    set tap_bottom [expr {$y + $index * $pitch + 0.3}]
    set tap_top [expr {$tap_bottom + $tap_height}]
    set base [expr {$tap_top + 0.8}]

    set x 0.0
    set top $base
    set jumpers($row_index,down) {}
    set jumpers($row_index,up) {}
    foreach device $devices {
        lassign $device width length drain gate source
        set cell [device_cell $kind $width $length]
        lassign $geometry($cell) bbox drain_at gate_at source_at
        lassign $bbox left bottom right upper
        set origin_x [expr {$x - $left}]
        set origin_y [expr {$base - $bottom}]
        box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
        getcell $cell child 0 0

        # Metal1 from each contact to a via clear of the device, since the generator's
        # own vias break Metal1 and Metal2 spacing on the narrow devices
        set below [expr {$base - 0.3}]
        set above [expr {$origin_y + $upper + 0.3}]
        foreach {net at region} [list $drain $drain_at down $source $source_at down $gate $gate_at up] {
            set jx [expr {$origin_x + [lindex $at 0]}]
            set jy [expr {$origin_y + [lindex $at 1]}]
            if {$region eq "down"} {
                rect metal1 [expr {$jx - 0.13}] [expr {$below - 0.15}] [expr {$jx + 0.13}] $jy
                set via_y $below
            } else {
                rect metal1 [expr {$jx - 0.13}] $jy [expr {$jx + 0.13}] [expr {$above + 0.15}]
                set via_y $above
            }
            square via1 $jx $via_y 0.1
            lappend jumpers($row_index,$region) [list $net $jx $via_y]
        }
        set x [expr {$x + $right - $left + $gap}]
        set top [expr {max($top, $above + 0.15)}]
    }
    set row_right [expr {$x - $gap}]

    # body tap strip under the devices, joined to every source on the body net
    if {$kind eq "pmos"} {
        rect nsd -0.3 $tap_bottom [expr {$row_right + 0.3}] $tap_top
        rect nsc -0.2 [expr {$tap_bottom + 0.1}] [expr {$row_right + 0.2}] [expr {$tap_top - 0.1}]
        rect nwell -0.7 [expr {$tap_bottom - 0.4}] [expr {$row_right + 0.7}] [expr {$top + 0.4}]
        set body vdda
    } else {
        rect psd -0.3 $tap_bottom [expr {$row_right + 0.3}] $tap_top
        rect psc -0.2 [expr {$tap_bottom + 0.1}] [expr {$row_right + 0.2}] [expr {$tap_top - 0.1}]
        set body vss
    }
    set tap_middle [expr {($tap_bottom + $tap_top) / 2.0}]
    foreach jumper $jumpers($row_index,down) {
        lassign $jumper net jx jy
        if {$net eq $body} { square via1 $jx $tap_middle 0.1 }
    }

    # gate tracks above the row
    set index 0
    foreach net [lsort $up_nets] {
        set track($row_index,up,$net) [expr {$top + 0.6 + $index * $pitch}]
        incr index
    }
    set y [expr {$top + 0.6 + $index * $pitch + 0.4}]
    incr row_index
}

# Metal4 columns left of the rows, the ports outermost. A net with a single track needs none.
set ports {vdda vss en sleep sel0 sel1 enable ref_en ref_hi}
foreach name [array names track] {
    lappend net_tracks([lindex [split $name ,] 2]) $name
}
set nets {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] > 1 && [lsearch $ports $net] < 0} { lappend nets $net }
}
set nets [concat $nets $ports]
set index 0
foreach net $nets {
    set column($net) [expr {-2.0 - $index * $pitch}]
    set low($net) 1e9
    set high($net) -1e9
    incr index
}

# jumpers, tracks and vias
foreach name [array names track] {
    lassign [split $name ,] row_index region net
    set ty $track($name)
    set xs {}
    if {[info exists column($net)]} { lappend xs $column($net) }
    foreach jumper $jumpers($row_index,$region) {
        lassign $jumper jnet jx jy
        if {$jnet ne $net} { continue }
        lappend xs $jx
        rect metal2 [expr {$jx - 0.1}] [expr {min($jy, $ty) - 0.15}] [expr {$jx + 0.1}] [expr {max($jy, $ty) + 0.15}]
        square via2 $jx $ty 0.1
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.1}]
    if {[info exists column($net)]} {
        square via3 $column($net) $ty 0.1
        set low($net) [expr {min($low($net), $ty)}]
        set high($net) [expr {max($high($net), $ty)}]
    } else {
        set x [lindex $xs 0]
        box values [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
        label $net c metal3
    }
}

# The port columns reach down to the cell's lower edge, where the channel lands on them.
set edge -1.0
foreach net $nets {
    set cx $column($net)
    set bottom [expr {[lsearch $ports $net] >= 0 ? $edge : $low($net) - 0.15}]
    set top [expr {max($high($net) + 0.15, $bottom + 1.0)}]
    rect metal4 [expr {$cx - 0.1}] $bottom [expr {$cx + 0.1}] $top
}

# ports, and a label on every inner net so that probes keep the schematic's names
set index 1
foreach net $ports {
    set cx $column($net)
    box values [um [expr {$cx - 0.1}]] [um $edge] [um [expr {$cx + 0.1}]] [um [expr {$edge + 0.2}]]
    label $net c metal4
    port make $index
    incr index
}
foreach net $nets {
    if {[lsearch $ports $net] >= 0} { continue }
    set cy [expr {$low($net) - 0.05}]
    box values [um [expr {$column($net) - 0.1}]] [um $cy] [um [expr {$column($net) + 0.1}]] [um [expr {$cy + 0.2}]]
    label $net c metal4
}

select top cell
writeall force
quit -noprompt

# Lobira bias reference layout, written to lobira_reference.mag

# Two device rows sit under a bank of rppd segments. Every device takes its gate up and its
# drain and source down on Metal1 and Metal2 to Metal3 tracks beside its row, and the tracks
# run left to one Metal4 column per net. The ports are the columns' lower ends.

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
foreach file [glob -nocomplain lobira_reference*.mag lobira_reference*.gds] {
    file delete $file
}
snap internal

# device cells
proc device_cell {kind width length} {
    global geometry
    set cell [string map {. p} lobira_reference_${kind}_${width}_${length}]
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
    load lobira_reference
    return $cell
}

# rows, bottom to top: {width length drain gate source} per device
# The comparator and the logic sit next to the columns, which keeps the swinging nets short.
# Core group: xm1 in the middle of the four xm2 with a shorted dummy at each end.
set core_dummy {2 4 vss vss vss}
set m2 {2 4 vbp vbn ns}
set nmos_row [concat {
    {0.15 0.13 enb en vss} {0.15 0.13 vbn enb vss} {0.15 0.13 s enb vss} {0.15 0.13 c enb vss}
    {0.15 0.13 c1 c r1_mid} {0.15 0.13 r1_mid c vss} {0.15 0.13 ready c1 vss}
    {2 4 c vbn nc} {0.5 24 s vbn vss} {0.5 0.13 nr en vss} {0.5 0.13 nrepsw en vss} {1 7 icomp icomp nrep}
} [list $core_dummy $m2 $m2 {2 4 vbn vbn vss} $m2 $m2 $core_dummy]]

# Load group: the upper (u) and lower (l) units of xm3 and xm4 as A B B A, so both stacks
# have their centroid in the middle.
set unit_dummy {1 4 vdda vdda vdda}
set m3u {1 4 vbp vbp m3mid}
set m3l {1 4 m3mid vbp vdda}
set m4u {1 4 vbn vbp m4mid}
set m4l {1 4 m4mid vbp vdda}
set pmos_row [concat {
    {0.3 0.5 ready c1 vdda} {0.5 2 c1 c vdda} {1 0.5 hys c1 vdda} {1 16 c vbp hys} {1 16 c vbp vdda}
    {1 0.5 enb en vdda} {1 0.5 skick enb vdda} {1 1 vbn s skick} {0.3 0.5 vbp en vdda} {1 4 s vbp vdda}
} [list $unit_dummy $m3u $m4u $m4l $m3l $unit_dummy]]

load lobira_reference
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

# resistor bank
# Equal straight segments in series, each chain running up and down so that both of its ends
# are at the bottom: xrcore in 32 of 51.875u between two dummy strips, xrready in 24 of 50u,
# xrcomp in 50 of 52.1u, and one more dummy at the far end.
set strips {}
lappend strips {dummy 1 51.875}
for {set i 0} {$i < 32} {incr i} { lappend strips {core 1 51.875} }
lappend strips {dummy 1 51.875}
for {set i 0} {$i < 24} {incr i} { lappend strips {ready 0.5 50} }
for {set i 0} {$i < 50} {incr i} { lappend strips {comp 0.5 52.1} }
lappend strips {dummy 0.5 52.1}

# Magic writes rppd without the EXTBlock layer at its contact ends, so each segment is written
# to GDS, given EXTBlock over its pSD and SalBlock as the kit's cell has, and read back read-only.
gds readonly true
set segments {}
foreach strip $strips {
    if {[lsearch $segments [lrange $strip 1 2]] < 0} { lappend segments [lrange $strip 1 2] }
}
foreach segment $segments {
    lassign $segment width length
    set tag [string map {. p} ${width}_${length}]
    load lobira_reference_rdraw_$tag
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $width l $length bar 0 guard 0]]
    save lobira_reference_rdraw_$tag
    gds write lobira_reference_rdraw_$tag.gds
    exec python3 -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
psd = db.Region(cell.shapes(layout.layer(14, 0)))
salblock = db.Region(cell.shapes(layout.layer(28, 0)))
cell.shapes(layout.layer(111, 0)).insert((psd + salblock).merged())
cell.name = sys.argv[3]
layout.write(sys.argv[2])
} lobira_reference_rdraw_$tag.gds lobira_reference_rseg_$tag.gds lobira_reference_rseg_$tag
    load lobira_reference
    gds read [file normalize lobira_reference_rseg_$tag.gds]
}
load lobira_reference

# bank tracks first, then the strips above them
set bank_nets {nc nr nrep nrepsw ns vss}
set index 0
foreach net $bank_nets {
    set track($row_index,up,$net) [expr {$y + $index * $pitch}]
    incr index
}
set bank_bottom [expr {$y + $index * $pitch + 1.0}]
set strip_gap 0.75
set x 0.0
set previous 0.0
set ends {}
foreach strip $strips {
    lassign $strip group width length
    set x [expr {$x + $previous / 2.0 + $width / 2.0 + ($previous > 0 ? $strip_gap : 0)}]
    set previous $width
    set cy [expr {$bank_bottom + 0.43 + $length / 2.0}]
    box values [um $x] [um $cy] [um $x] [um $cy]
    getcell lobira_reference_rseg_[string map {. p} ${width}_${length}] child 0 0
    lappend ends [list $group $x [expr {$cy - $length / 2.0 - 0.24}] [expr {$cy + $length / 2.0 + 0.24}]]
}

proc link {a b y} { rect metal2 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}] }

# A chain's first and last segment ends drop to its two tracks.
set jumpers($row_index,up) {}
proc chain {group first_net last_net} {
    global ends jumpers row_index
    set members {}
    foreach end $ends {
        if {[lindex $end 0] eq $group} { lappend members $end }
    }
    for {set i 0} {$i < [llength $members] - 1} {incr i} {
        lassign [lindex $members $i] group xa bottom_a top_a
        lassign [lindex $members [expr {$i + 1}]] group xb bottom_b top_b
        if {$i % 2 == 0} { link $xa $xb $top_a } else { link $xa $xb $bottom_a }
    }
    lassign [lindex $members 0] group x bottom top
    lappend jumpers($row_index,up) [list $first_net $x $bottom]
    lassign [lindex $members end] group x bottom top
    lappend jumpers($row_index,up) [list $last_net $x $bottom]
}
chain core ns nr
chain ready nc vss
chain comp nrep nrepsw
foreach end $ends {
    lassign $end group x bottom top
    if {$group ne "dummy"} { continue }
    rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    lappend jumpers($row_index,up) [list vss $x $bottom]
}
incr row_index

# MIM capacitor over the logic at the start of the core row, centred on the row's c track. Its
# bottom plate drops to the row's vss track on Metal5, and its top plate reaches a TopVia1 pad on
# the c track beside it.
load lobira_reference_cmim
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 8 l 8}]
save lobira_reference_cmim
load lobira_reference
set c_y $track(0,up,c)
set vss_y $track(0,down,vss)
set cap_x 4.6
set pad_x [expr {$cap_x + 6.4}]
box values [um $cap_x] [um $c_y] [um $cap_x] [um $c_y]
getcell lobira_reference_cmim child 0 0
rect metal5 [expr {$cap_x - 1.0}] [expr {$vss_y - 0.5}] [expr {$cap_x + 1.0}] $c_y
rect metal6 [expr {$cap_x - 3.8}] [expr {$c_y - 3.8}] [expr {$cap_x + 3.8}] [expr {$c_y + 3.8}]
rect metal6 $cap_x [expr {$c_y - 1.5}] [expr {$pad_x + 1.5}] [expr {$c_y + 1.5}]
square metal5 $pad_x $c_y 1.2
square via5 $pad_x $c_y 0.6
foreach {stack_x stack_y} [list $cap_x $vss_y $pad_x $c_y] {
    square metal4 $stack_x $stack_y 0.3
    square via4 $stack_x $stack_y 0.15
    square via3 $stack_x $stack_y 0.1
}
set reach(0,down,vss) $cap_x
set reach(0,up,c) $pad_x

# Metal4 columns left of the rows, the ports outermost. A net with a single track needs none.
set ports {vdda vss en vbp icomp ready}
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
    if {[info exists reach($name)]} { lappend xs $reach($name) }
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

# The port columns reach down to the block's lower edge, where the channel lands on them.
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

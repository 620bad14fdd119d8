# Lobira ring oscillator layout, written to lobira_oscillator.mag

# Two device rows, NMOS below and PMOS above, with the load capacitors in a row on top.
# Each stage is one column of the rows at a fixed pitch, drawn by the same code at a new x.
# Gates rise on Metal2 to tracks above their row, drains and sources drop to tracks below
# it, tracks run on Metal3, and nets that leave one channel meet on a Metal4 column.
# The ring nodes have a band of their own between the rows.

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Start from empty cells, since load reads back any copy left by an earlier run
foreach file [glob -nocomplain lobira_oscillator*.mag] {
    file delete $file
}

# device cells
set types {
    sink_n    nmos 2    8
    switch_n  nmos 1    2
    source_p  pmos 4    4
    switch_p  pmos 8    0.5
    logic_n   nmos 0.15 0.13
    logic_p   pmos 0.3  0.5
    clamp_p   pmos 0.5  0.5
    outsrc_p  pmos 1    4
    outsw_p   pmos 2    0.3
    outsw_n   nmos 1    0.13
    fout_p    pmos 0.5  0.3
    fout_n    nmos 0.5  0.13
}
foreach {type kind width length} $types {
    set cell lobira_oscillator_$type
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $width l $length nf 1 guard 0 topc 1 botc 0 doports 1 \
             viasrc 0 viadrn 0 viagate 0]]
    sg13g2::sg13_lv_${kind}_draw $params
    select top cell
    set bbox [box values]
    set geometry($type) [list $bbox]
    foreach terminal {D G S} {
        findlabel $terminal
        lappend geometry($type) [lrange [box values] 0 1]
    }
    select top cell
    erase labels
    save $cell
}

# One capacitor cell for each size, made on first use
proc capacitor {width length} {
    set cell [string map {. p} lobira_oscillator_cmim_${width}_${length}]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length]]
        save $cell
        load lobira_oscillator
    }
    return $cell
}

load lobira_oscillator
box values 0 0 0 0

# rows
# Each device is {type left gate right} with the nets of its two diffusion contacts and its
# gate. A fifth field changes a jumper: "back" joins the left contact in Metal1 to the previous
# device's right one, a number moves the right contact's jumper that far to the right.
set gap 0.6
set stage_pitch 18.0
set stages 5

# Stages left to right in the order 3 2 4 1 5, so that every ring link, the return from
# stage 5 to stage 1 too, spans at most two stage pitches. Stage 5 is at the right end,
# beside the output stage that it drives.
set order {3 2 4 1 5}
proc stage_x {k} {
    return [expr {$::stage_left + [lsearch $::order $k] * $::stage_pitch}]
}

proc width_of {type} {
    lassign [lindex $::geometry($type) 0] left bottom right top
    return [expr {$right - $left}]
}

proc run_width {devices} {
    set width [expr {-$::gap}]
    foreach device $devices {
        set width [expr {$width + [width_of [lindex $device 0]] + $::gap}]
    }
    return $width
}

# devices side by side from x, as {x device}
proc run_from {x devices} {
    set placed {}
    foreach device $devices {
        lappend placed [list $x $device]
        set x [expr {$x + [width_of [lindex $device 0]] + $::gap}]
    }
    return $placed
}

# logic and bias, left of the stages
set logic(n) {
    {logic_n vss en enb_mid} {logic_n enb_mid en enb}
    {logic_n vss run park_mid} {logic_n park_mid en park}
    {logic_n vss park go} {logic_n vss enb iin}
    {sink_n pbias iin vss} {sink_n vss iin iin}
}
set logic(p) {
    {logic_p vdda en enb} {logic_p vdda en park} {logic_p park run vdda}
    {logic_p vdda park go} {clamp_p vdda en pbias}
    {source_p vdda pbias pbias}
}

# stage k drives ring k from ring k-1
proc stage_devices {kind k} {
    set in ring[expr {$k == 1 ? 5 : $k - 1}]
    set out ring$k
    if {$kind eq "n"} {
        # ring 1 and 3 are parked high, so EN low pulls them down; the rest are parked low
        set clamp_gate [expr {$k == 1 || $k == 3 ? "enb" : "park"}]
        return [list [list sink_n vss iin s${k}_bot] \
                    [list switch_n s${k}_bot $in $out] \
                    [list logic_n $out $clamp_gate vss back]]
    }
    # The switch drain's jumper steps right, clear of the gate's, which keeps the coupling from
    # input to output small, and lands where the clamp's drain is in stages 1 and 3.
    set devices [list [list source_p vdda pbias s${k}_top] [list switch_p s${k}_top $in $out 1.52]]
    if {$k == 1 || $k == 3} {
        lappend devices [list clamp_p $out go park${k}_top] [list clamp_p park${k}_top enb vdda]
    }
    return $devices
}

# output stage, right of stage 5
set output(n) {{outsw_n outb ring5 out_bot} {sink_n out_bot iin vss} {fout_n vss outb fout}}
set output(p) {{outsw_p outb ring5 out_top} {outsrc_p out_top vbp vdda} {clamp_p outb go vdda} {fout_p vdda outb fout}}

# Each row is a list of {x device}, x being the left edge of the device. Logic and bias end
# just left of the stages, so the bias diodes sit beside stage 3's source and sink.
set stage_left [expr {max([run_width $logic(n)], [run_width $logic(p)]) + 1.0}]
set output_left [expr {$stage_left + $stages * $stage_pitch}]
foreach kind {n p} {
    set row_left($kind) [expr {$stage_left - 1.0 - [run_width $logic($kind)]}]
    set row($kind) [run_from $row_left($kind) $logic($kind)]
    foreach k $order {
        lappend row($kind) {*}[run_from [stage_x $k] [stage_devices $kind $k]]
    }
    lappend row($kind) {*}[run_from $output_left $output($kind)]
    set row_right($kind) [expr {$output_left + [run_width $output($kind)]}]
}
set right_edge [expr {max($row_right(n), $row_right(p))}]

# nets and routes
# A ring terminal goes to the ring band: PMOS drains down, NMOS gates up, and PMOS switch
# gates and NMOS switch drains on Metal2 straight over their own device. The output stage's
# PMOS is too short for that, so ring 5 also has a track above the PMOS row.
set columns_left {pbias enb go park vdda vss en run vbp iin fout}
set columns_right {outb}

proc is_ring {net} {
    return [regexp {^ring[0-9]$} $net]
}

# Local nets of the stages share one track height, so the stages stay alike
proc track_class {net} {
    if {[regexp {^s[0-9]_(top|bot)$} $net -> side]} { return s_$side }
    if {[regexp {^park[0-9]_top$} $net]} { return park_top }
    return $net
}

# {net region route shift} for each terminal of a device, left, right and gate
proc terminals {kind device} {
    lassign $device type left gate right bridge
    set list {}
    foreach {net region side} [list $left down left $right down right $gate up gate] {
        if {$bridge eq "back" && $side eq "left"} {
            lappend list [list $net $region bridged 0]
            continue
        }
        set shift [expr {$side eq "right" && [string is double -strict $bridge] ? $bridge : 0}]
        set route band
        if {[is_ring $net] && !($kind eq "p" && $region eq "up" && $type ne "switch_p")} {
            set route ring
        }
        lappend list [list $net $region $route $shift]
    }
    return $list
}

proc band_classes {kind region} {
    set classes {}
    foreach placed $::row($kind) {
        foreach terminal [terminals $kind [lindex $placed 1]] {
            lassign $terminal net terminal_region route
            if {$terminal_region ne $region || $route ne "band"} { continue }
            set class [track_class $net]
            if {[lsearch $classes $class] < 0} { lappend classes $class }
        }
    }
    return [lsort $classes]
}

# Place one row with its bottom at base and return the top of its gate jumpers. Jumpers are
# collected as {net x y region route row}.
set jumpers {}
proc place_row {kind base} {
    global geometry
    set top $base
    set devices $::row($kind)
    set below [expr {$base - 0.3}]
    for {set i 0} {$i < [llength $devices]} {incr i} {
        lassign [lindex $devices $i] x device
        set type [lindex $device 0]
        lassign $geometry($type) bbox drain_at gate_at source_at
        lassign $bbox box_left box_bottom box_right box_top
        set origin_x [expr {$x - $box_left}]
        set origin_y [expr {$base - $box_bottom}]
        box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
        getcell lobira_oscillator_$type child 0 0

        # Metal1 from each contact to a via clear of the device, since the generator's own
        # vias break Metal1 and Metal2 spacing on the narrow devices
        set above [expr {$origin_y + $box_top + 0.3}]
        foreach terminal [terminals $kind $device] at [list $drain_at $source_at $gate_at] {
            lassign $terminal net region route shift
            set jx [expr {$origin_x + [lindex $at 0]}]
            set jy [expr {$origin_y + [lindex $at 1]}]
            if {$region eq "down"} {
                rect metal1 [expr {$jx - 0.13}] [expr {$below - 0.15}] [expr {$jx + 0.13}] $jy
                set via_y $below
            } else {
                rect metal1 [expr {$jx - 0.13}] $jy [expr {$jx + 0.13}] [expr {$above + 0.15}]
                set via_y $above
            }
            if {$route eq "bridged"} {
                # a clamp too narrow for a jumper of its own joins its neighbour's in Metal1
                lassign [lindex $devices [expr {$i - 1}]] last_x last_device
                lassign $geometry([lindex $last_device 0]) last_bbox last_drain last_gate last_source
                set last_jx [expr {$last_x - [lindex $last_bbox 0] + [lindex $last_source 0]}]
                rect metal1 [expr {$last_jx - 0.13}] [expr {$below - 0.15}] [expr {$jx + 0.13}] [expr {$below + 0.11}]
                continue
            }
            if {$shift > 0} {
                rect metal1 [expr {$jx - 0.13}] [expr {$below - 0.15}] [expr {$jx + $shift + 0.13}] [expr {$below + 0.11}]
                set jx [expr {$jx + $shift}]
                rect metal1 [expr {$jx - 0.13}] [expr {$below - 0.15}] [expr {$jx + 0.13}] [expr {$below + 0.15}]
            }
            rect via1 [expr {$jx - 0.1}] [expr {$via_y - 0.1}] [expr {$jx + 0.1}] [expr {$via_y + 0.1}]
            lappend ::jumpers [list $net $jx $via_y $region $route $kind]
        }
        set top [expr {max($top, $above + 0.15)}]
    }
    return $top
}

# Body tap strip under a row, tied to every jumper on the body net
proc tap_strip {kind bottom} {
    set top [expr {$bottom + $::tap_height}]
    set left [expr {$::row_left($kind) - 0.3}]
    set right [expr {$::row_right($kind) + 0.3}]
    if {$kind eq "p"} {
        rect nsd $left $bottom $right $top
        rect nsc [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
        set body vdda
    } else {
        rect psd $left $bottom $right $top
        rect psc [expr {$left + 0.1}] [expr {$bottom + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]
        set body vss
    }
    set middle [expr {($bottom + $top) / 2.0}]
    foreach jumper $::jumpers {
        lassign $jumper net jx jy region route kind_of
        if {$kind_of eq $kind && $region eq "down" && $net eq $body} {
            rect via1 [expr {$jx - 0.1}] [expr {$middle - 0.1}] [expr {$jx + 0.1}] [expr {$middle + 0.1}]
        }
    }
}

# heights, bottom to top
set pitch 0.5
set tap_height 0.5

# Give each track class of a channel a height from y up, and return the height above them
proc stack {kind region y} {
    foreach class [band_classes $kind $region] {
        set ::track($kind,$region,$class) $y
        set y [expr {$y + $::pitch}]
    }
    return $y
}

# NMOS drain channel, NMOS row, its gate tracks
set tap_n [expr {[stack n down 0.0] + 0.3}]
set top_n [place_row n [expr {$tap_n + $tap_height + 0.8}]]
tap_strip n $tap_n
set y [stack n up [expr {$top_n + 0.6}]]

# ring band, 1 um apart, tracks whose links overlap kept apart in height
set ring_pitch 1.0
set y [expr {$y + 1.2}]
set ring_bottom $y
foreach net {ring2 ring4 ring3 ring5 ring1} {
    set ring_track($net) $y
    set y [expr {$y + $ring_pitch}]
}
set y [expr {$y + 1.2 - $ring_pitch}]

# PMOS drain channel, PMOS row, its gate tracks
set tap_p [expr {[stack p down $y] + 0.3}]
set top_p [place_row p [expr {$tap_p + $tap_height + 0.8}]]
tap_strip p $tap_p
rect nwell [expr {$row_left(p) - 0.7}] [expr {$tap_p - 0.4}] [expr {$row_right(p) + 0.7}] [expr {$top_p + 0.4}]
set top_tracks [expr {[stack p up [expr {$top_p + 0.6}]] - $pitch}]

# Metal4 columns, the ports outermost at the left edge, outb at the right, ring 5 up to the
# output stage
set index 0
foreach net $columns_left {
    set column($net) [expr {-2.0 - $index * $pitch}]
    incr index
}
set index 0
foreach net $columns_right {
    set column($net) [expr {$right_edge + 1.0 + $index * $pitch}]
    incr index
}
set column(ring5) [expr {$output_left - 1.0}]
foreach net [array names column] {
    set low($net) 1e9
    set high($net) -1e9
}
proc reach {net y} {
    set ::low($net) [expr {min($::low($net), $y)}]
    set ::high($net) [expr {max($::high($net), $y)}]
}
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc drop {x from to} {
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $to) - 0.15}] [expr {$x + 0.1}] [expr {max($from, $to) + 0.15}]
    via via2 $x $to
}

# channel tracks: one Metal3 track a net, from its column or first jumper to its last jumper
foreach jumper $jumpers {
    lassign $jumper net jx jy region route kind
    if {$route ne "band"} { continue }
    drop $jx $jy $track($kind,$region,[track_class $net])
    lappend span($kind,$region,$net) $jx
}
foreach name [array names span] {
    lassign [split $name ,] kind region net
    set ty $track($kind,$region,[track_class $net])
    set xs $span($name)
    if {[info exists column($net)]} {
        lappend xs $column($net)
        via via3 $column($net) $ty
        reach $net $ty
    } elseif {[llength $xs] < 2} {
        error "net $net has one jumper and no column"
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.1}]
}

# ring tracks
# The shorter links are drawn out to the length of the longest, toward the nearer end of the
# band and away from the other links, so every ring node carries the same wire.
set spine_offset 4.5
for {set k 1} {$k <= $stages} {incr k} {
    set ring_span(ring$k) [list [expr {[stage_x $k] + $spine_offset}]]
}
lappend ring_span(ring5) $column(ring5)
foreach jumper $jumpers {
    lassign $jumper net jx jy region route kind
    if {$route ne "ring"} { continue }
    drop $jx $jy $ring_track($net)
    lappend ring_span($net) $jx
}
set ring_length 0.0
for {set k 1} {$k <= $stages} {incr k} {
    set xs [lsort -real $ring_span(ring$k)]
    set ring_left(ring$k) [lindex $xs 0]
    set ring_right(ring$k) [lindex $xs end]
    set ring_length [expr {max($ring_length, [lindex $xs end] - [lindex $xs 0])}]
}
set middle [expr {$stage_left + $stages * $stage_pitch / 2.0}]
for {set k 1} {$k <= $stages} {incr k} {
    set ty $ring_track(ring$k)
    set left $ring_left(ring$k)
    set right $ring_right(ring$k)
    if {$left + $right < 2 * $middle} {
        set left [expr {$right - $ring_length}]
    } else {
        set right [expr {$left + $ring_length}]
    }
    rect metal3 [expr {$left - 0.15}] [expr {$ty - 0.1}] [expr {$right + 0.15}] [expr {$ty + 0.1}]
    box values [um [expr {$left - 0.12}]] [um $ty] [um [expr {$left - 0.12}]] [um $ty]
    label ring$k c metal3
}
via via3 $column(ring5) $ring_track(ring5)
reach ring5 $ring_track(ring5)

# load capacitors
# One square a stage above its own column. The top plate comes down on TopMetal1 to a Metal5
# island, and a Metal4 spine from the island meets the stage's ring track. Every spine starts
# at the lowest ring track, so all five have one length.
set cap_offset 6.7
set cap_size 14.85
set island_y [expr {$top_tracks + 2.0}]
set cap_y [expr {$island_y + 2.0 + 8.15}]
for {set k 1} {$k <= $stages} {incr k} {
    set x0 [stage_x $k]
    set cell [capacitor $cap_size $cap_size]
    box values [um [expr {$x0 + $cap_offset}]] [um $cap_y] [um [expr {$x0 + $cap_offset}]] [um $cap_y]
    getcell $cell child 0 0
    set sx [expr {$x0 + $spine_offset}]
    rect metal6 [expr {$sx - 1.5}] [expr {$island_y - 1.5}] [expr {$sx + 1.5}] $cap_y
    rect via5 [expr {$sx - 0.6}] [expr {$island_y - 0.6}] [expr {$sx + 0.6}] [expr {$island_y + 0.6}]
    rect metal5 [expr {$sx - 1.2}] [expr {$island_y - 1.2}] [expr {$sx + 1.2}] [expr {$island_y + 1.2}]
    rect metal4 [expr {$sx - 0.3}] [expr {$island_y - 0.3}] [expr {$sx + 0.3}] [expr {$island_y + 0.3}]
    rect via4 [expr {$sx - 0.15}] [expr {$island_y - 0.15}] [expr {$sx + 0.15}] [expr {$island_y + 0.15}]
    rect metal4 [expr {$sx - 0.1}] [expr {$ring_bottom - 0.15}] [expr {$sx + 0.1}] $island_y
    via via3 $sx $ring_track(ring$k)
}

# bottom plates on one Metal5 plane, tied to the VSS column along the top
set plane_left [expr {$stage_left + $cap_offset - 8.15}]
set plane_right [expr {$stage_left + ($stages - 1) * $stage_pitch + $cap_offset + 8.15}]
rect metal5 $plane_left [expr {$cap_y - 8.15}] $plane_right [expr {$cap_y + 8.15}]
set strap_y [expr {$cap_y + 7.15}]
rect metal5 [expr {$column(vss) - 0.3}] [expr {$strap_y - 1.0}] $plane_left [expr {$strap_y + 1.0}]
rect metal4 [expr {$column(vss) - 0.3}] [expr {$strap_y - 0.3}] [expr {$column(vss) + 0.3}] [expr {$strap_y + 0.3}]
rect via4 [expr {$column(vss) - 0.15}] [expr {$strap_y - 0.15}] [expr {$column(vss) + 0.15}] [expr {$strap_y + 0.15}]
reach vss $strap_y

# columns
foreach net [array names column] {
    set cx $column($net)
    set bottom [expr {$low($net) - 0.15}]
    set top [expr {max($high($net) + 0.15, $bottom + 1.0)}]
    rect metal4 [expr {$cx - 0.1}] $bottom [expr {$cx + 0.1}] $top
    set column_bottom($net) $bottom
}

# ports on the Metal4 columns at the left edge
set index 1
foreach net {vdda vss en run vbp iin fout} {
    set cx $column($net)
    set cy [expr {$column_bottom($net) + 0.3}]
    box values [um [expr {$cx - 0.1}]] [um [expr {$cy - 0.1}]] [um [expr {$cx + 0.1}]] [um [expr {$cy + 0.1}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
writeall force
quit -noprompt

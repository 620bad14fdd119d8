# Lobira trim mirror layout, written to lobira_mirror.mag

# Every device sits in a row. Gates rise on Metal2 from a via above the device, drains and
# sources drop on Metal2 from a via below it, and each net of a row gets one Metal3 track that
# runs left to a Metal4 column for that net. In the unit arrays the gate and the ends of a
# device are far apart, so the tracks lie over the row itself. In the logic row the devices
# are too narrow for that, and the drain tracks sit below the row and the gate tracks above.

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Start from empty cells, since load reads back any copy left by an earlier run
foreach file [glob -nocomplain lobira_mirror*.mag] {
    file delete $file
}

# device cells
set types {
    unit_p   pmos 1    5
    unit_n   nmos 1    12
    logic_p  pmos 0.3  0.5
    pass_p   pmos 0.5  0.5
    switch_p pmos 1    0.5
    park_p   pmos 0.15 1
    logic_n  nmos 0.15 0.13
    out_n    nmos 0.3  0.13
    casc_n   nmos 6    2
    copy_n   nmos 5    2
}
foreach {type kind width length} $types {
    set cell lobira_mirror_$type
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
    set well($type) [expr {$kind eq "pmos"}]
    select top cell
    erase labels
    save $cell
}

load lobira_mirror
box values 0 0 0 0

# stage 2 array
# Seven groups and ten spares on a 9 x 27 grid, point symmetric about the centre unit, which
# is bit 0. Half of the grid is filled by weighted round robin so that each group spreads
# evenly, the other half mirrors it. The spares are shorted dummies, one pair at opposite
# corners and the rest spread among the groups.
set rows 9
set columns 27
set groups {diode 88 fixed 13 bit4 8 bit3 4 bit2 2 bit1 1 spare 4}
set half [expr {($rows * $columns - 1) / 2}]
set place(0) spare
foreach {group count} $groups {
    set credit($group) 0.0
}
for {set index 1} {$index < $half} {incr index} {
    set best ""
    foreach {group count} $groups {
        set credit($group) [expr {$credit($group) + $count / double($half - 1)}]
        if {$best eq "" || $credit($group) > $credit($best)} {
            set best $group
        }
    }
    set credit($best) [expr {$credit($best) - 1.0}]
    set place($index) $best
}
set place($half) bit0
for {set index 0} {$index < $half} {incr index} {
    set place([expr {$rows * $columns - 1 - $index}]) $place($index)
}

proc unit_nets {group} {
    switch -glob $group {
        diode { return {icomp icomp vdda} }
        fixed { return {units icomp vdda} }
        bit*  { set k [string index $group end]; return [list drain$k gate$k vdda] }
        spare { return {vdda vdda vdda} }
    }
}

# rows, bottom to top, each {tracks offset devices} with devices {type drain gate source}
# A "split" row has its drain tracks below it and its gate tracks above, an "over" row has
# every track over it. The offset is in unit places.
set row_list {}

# logic row, NMOS then PMOS
set devices {
    {logic_n enb en enb_mid}
    {logic_n enb_mid en vss}
    {casc_n iin iin stage1_gate}
    {casc_n iin iin stage1_gate}
    {casc_n iin iin stage1_gate}
    {casc_n iin iin stage1_gate}
    {copy_n stage1_top iin stage1_drain}
    {logic_n iin enb vss}
    {logic_n stage1_gate enb vss}
    {out_n units en out_mid}
    {out_n out_mid en iout}
    {logic_n units enb vss}
}
for {set k 0} {$k < 5} {incr k} {
    lappend devices [list logic_n trimb$k trim$k trimb${k}_mid]
    lappend devices [list logic_n trimb${k}_mid trim$k vss]
    lappend devices [list logic_n units trim$k drain$k]
}
lappend devices {logic_p enb en vdda}
lappend devices {switch_p stage1_top enb icomp}
lappend devices {pass_p icomp en vdda}
for {set k 0} {$k < 5} {incr k} {
    lappend devices [list logic_p trimb$k trim$k vdda]
    lappend devices [list pass_p gate$k trimb$k icomp]
    lappend devices [list pass_p gate$k trim$k vdda]
    lappend devices [list park_p drain$k trim$k vdda]
}
lappend row_list [list split 0 $devices]

# stage 1
# Three rows of 10, 9 and 10 units, the middle row half a place in, with a dummy at each end.
# The five output units take the centre and two pairs point symmetric about it, so the diode
# and output groups share their centroid.
set outputs {0,2 0,7 1,4 2,2 2,7}
foreach {row count} {0 10 1 9 2 10} {
    set devices [list {unit_n vss vss vss}]
    for {set k 0} {$k < $count} {incr k} {
        if {"$row,$k" in $outputs} {
            lappend devices {unit_n stage1_drain stage1_gate vss}
        } else {
            lappend devices {unit_n stage1_gate stage1_gate vss}
        }
    }
    lappend devices {unit_n vss vss vss}
    lappend row_list [list over [expr {(10 - $count) / 2.0}] $devices]
}

# stage 2 rows
for {set row 0} {$row < $rows} {incr row} {
    set devices [list {unit_p vdda vdda vdda}]
    for {set column 0} {$column < $columns} {incr column} {
        set group $place([expr {$row * $columns + $column}])
        lappend devices [concat unit_p [unit_nets $group]]
    }
    lappend devices {unit_p vdda vdda vdda}
    lappend row_list [list over 0 $devices]
}

# geometry
set gap 0.6
set well_gap 3.0
set pitch 0.42
# Tracks over the unit rows keep 0.5 um. At 0.42 um icomp had 19% more capacitance and the
# mirror settled 1.3 us later after en.
set array_pitch 0.5
# Columns keep 0.5 um, so the channel can drop a via on each column beside its neighbours.
set column_pitch 0.5
set tap_height 0.5

# place the rows and collect jumpers
# Each jumper is {net x y region body}: region "up" starts at a via above its device, "down"
# at a via below it.
set y 0.0
set previous_mode ""
set previous_wells {}
set row_index 0
foreach row $row_list {
    lassign $row mode offset devices
    set down_nets {}
    set up_nets {}
    set wells {}
    foreach device $devices {
        lassign $device type drain gate source
        lappend down_nets $drain $source
        lappend up_nets $gate
        lappend wells $well($type)
    }
    set down_nets [lsort -unique $down_nets]
    set up_nets [lsort -unique $up_nets]
    set wells [lsort -unique $wells]

    # Rows with tracks over them have no channel between them, so a change of well needs room
    if {$previous_mode eq "over" && $wells ne $previous_wells} {
        set y [expr {$y + 1.5}]
    }

    # drain and source tracks of a split row, then the tap strip, then the devices
    set index 0
    if {$mode eq "split"} {
        foreach net [lreverse $down_nets] {
            set track($row_index,down,$net) [expr {$y + 0.1 + $index * $pitch}]
            incr index
        }
    }
    set tap_bottom [expr {$y + $index * $pitch + 0.3}]
    set tap_top [expr {$tap_bottom + $tap_height}]
    set base [expr {$tap_top + 0.8}]

    lassign [lindex $geometry([lindex $devices 0 0]) 0] left bottom right upper
    set x [expr {$offset * ($right - $left + $gap)}]
    set top $base
    set segments {}
    set jumpers($row_index) {}
    foreach device $devices {
        lassign $device type drain gate source
        lassign $geometry($type) bbox drain_at gate_at source_at
        lassign $bbox left bottom right upper
        set pmos $well($type)
        set body [expr {$pmos ? "vdda" : "vss"}]
        if {$segments eq "" || [lindex $segments end 0] != $pmos} {
            if {$segments ne ""} {
                set x [expr {$x + $well_gap}]
            }
            lappend segments [list $pmos $x $x]
        }
        set origin_x [expr {$x - $left}]
        set origin_y [expr {$base - $bottom}]
        box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
        getcell lobira_mirror_$type child 0 0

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
            rect via1 [expr {$jx - 0.1}] [expr {$via_y - 0.1}] [expr {$jx + 0.1}] [expr {$via_y + 0.1}]
            lappend jumpers($row_index) [list $net $jx $via_y $region $body]
        }
        set x [expr {$x + $right - $left}]
        lset segments end 2 $x
        set x [expr {$x + $gap}]
        set top [expr {max($top, $above + 0.15)}]
    }

    # gate tracks above a split row, or every track of the row over it
    set index 0
    if {$mode eq "split"} {
        foreach net $up_nets {
            set track($row_index,up,$net) [expr {$top + 0.35 + $index * $pitch}]
            incr index
        }
        set last [expr {$top + 0.35 + ($index - 1) * $pitch}]
    } else {
        foreach net [lsort -unique [concat $down_nets $up_nets]] {
            set track($row_index,over,$net) [expr {$y + 0.1 + $index * $array_pitch}]
            incr index
        }
        set last [expr {$y + 0.1 + ($index - 1) * $array_pitch}]
    }
    set next_y [expr {max($top + 0.3, $last + 0.45)}]

    # Body tap strip under each run of one well, joined to every source on the body net.
    # The NWell of a row with tracks over it reaches the next row, so neighbouring wells merge.
    set well_top [expr {$mode eq "over" ? $next_y - 0.1 : $top + 0.4}]
    foreach segment $segments {
        lassign $segment pmos start end
        if {$pmos} {
            rect nsd [expr {$start - 0.3}] $tap_bottom [expr {$end + 0.3}] $tap_top
            rect nsc [expr {$start - 0.2}] [expr {$tap_bottom + 0.1}] [expr {$end + 0.2}] [expr {$tap_top - 0.1}]
            rect nwell [expr {$start - 0.7}] [expr {$tap_bottom - 0.4}] [expr {$end + 0.7}] $well_top
        } else {
            rect psd [expr {$start - 0.3}] $tap_bottom [expr {$end + 0.3}] $tap_top
            rect psc [expr {$start - 0.2}] [expr {$tap_bottom + 0.1}] [expr {$end + 0.2}] [expr {$tap_top - 0.1}]
        }
    }
    set tap_middle [expr {($tap_bottom + $tap_top) / 2.0}]
    foreach jumper $jumpers($row_index) {
        lassign $jumper net jx jy region body
        if {$region eq "down" && $net eq $body} {
            rect metal2 [expr {$jx - 0.1}] [expr {$tap_middle - 0.15}] [expr {$jx + 0.1}] [expr {$jy + 0.15}]
            rect via1 [expr {$jx - 0.1}] [expr {$tap_middle - 0.1}] [expr {$jx + 0.1}] [expr {$tap_middle + 0.1}]
        }
    }

    set y $next_y
    set previous_mode $mode
    set previous_wells $wells
    incr row_index
}

# Metal4 columns, one per net, left of the rows, iout nearest
set nets {}
foreach name [array names track] {
    set net [lindex [split $name ,] 2]
    if {[lsearch $nets $net] < 0} { lappend nets $net }
}
set nets [lsort $nets]
set nets [linsert [lsearch -all -inline -not -exact $nets iout] 0 iout]
set index 0
foreach net $nets {
    set bus($net) [expr {-2.0 - $index * $column_pitch}]
    set low($net) 1e9
    set high($net) -1e9
    incr index
}

# jumpers, tracks and vias
foreach name [array names track] {
    lassign [split $name ,] row_index region net
    set ty $track($name)
    set xs [list $bus($net)]
    foreach jumper $jumpers($row_index) {
        lassign $jumper jnet jx jy jregion
        if {$jnet ne $net || ($region ne "over" && $jregion ne $region)} { continue }
        lappend xs $jx

        # A jumper whose track lies at its via is too small a Metal2 area, so it reaches
        # towards its device
        set from [expr {min($jy, $ty) - 0.15}]
        set to [expr {max($jy, $ty) + 0.15}]
        if {$jregion eq "down"} {
            set to [expr {max($to, $from + 0.75)}]
        } else {
            set from [expr {min($from, $to - 0.75)}]
        }
        rect metal2 [expr {$jx - 0.1}] $from [expr {$jx + 0.1}] $to
        rect via2 [expr {$jx - 0.1}] [expr {$ty - 0.1}] [expr {$jx + 0.1}] [expr {$ty + 0.1}]
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.1}]
    set cx $bus($net)
    rect via3 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
    set low($net) [expr {min($low($net), $ty)}]
    set high($net) [expr {max($high($net), $ty)}]
}
foreach net $nets {
    set cx $bus($net)
    set bottom [expr {$low($net) - 0.15}]
    set top [expr {max($high($net) + 0.15, $bottom + 1.0)}]
    rect metal4 [expr {$cx - 0.1}] $bottom [expr {$cx + 0.1}] $top
    set bus_bottom($net) $bottom
}

# ports on the Metal4 columns
set index 1
foreach net {vdda vss en trim0 trim1 trim2 trim3 trim4 iin icomp iout} {
    set cx $bus($net)
    set cy [expr {$bus_bottom($net) + 0.3}]
    box values [um [expr {$cx - 0.1}]] [um [expr {$cy - 0.1}]] [um [expr {$cx + 0.1}]] [um [expr {$cy + 0.1}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
writeall force
quit -noprompt

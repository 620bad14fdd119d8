# Lobira channel: the enable gate and the four drawn blocks placed as subcells and wired in straight metal

# The blocks are read from build/layout, where make draws them first. Each block port rises on its own
# layer straight out of the block's top edge to a Metal5 track of its net in the channel above the row,
# so no riser crosses another block's metal on the same layer.

foreach old [glob -nocomplain lobira_channel.mag lobira_channel.lef] { file delete $old }
snap internal

proc um {value} { return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Magic writes these cells at magscale 1 2, where one unit is 5 nm
set unit 0.005

# block ports
# Every port label of a block, as {net layer x y} in the block's own um, read from its .mag file.
proc block_ports {cell} {
    set stream [open $cell.mag]
    set lines [split [read $stream] "\n"]
    close $stream
    if {[lsearch -exact $lines "magscale 1 2"] < 0} { error "$cell.mag is not at magscale 1 2" }
    set ports {}
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        set fields [lindex $lines $index]
        if {[lindex $fields 0] ne "rlabel" || [lindex [lindex $lines [expr {$index + 1}]] 0] ne "port"} { continue }
        lassign $fields kind layer x1 y1 x2 y2 position net
        lappend ports [list $net $layer [expr {($x1 + $x2) * $::unit / 2.0}] [expr {($y1 + $y2) * $::unit / 2.0}]]
    }
    if {$ports eq {}} { error "$cell.mag has no ports" }
    return $ports
}

# channel nets of each block port, and the block's flip
# The enable gate, the reference and the oscillator label their ports at the lower ends of their columns, so they
# stand upside down, and each riser leaves its block without passing the oscillator's VSS strap at the top of its
# columns. The gate stands first, next to the pins, and the blocks take their en from its output.
set blocks {
    lobira_enable     v {vdda vdda vss vss en en sleep sleep sel0 sel0 sel1 sel1 enable enable ref_en ref_en
                          ref_hi ref_hi}
    lobira_reference  v {vdda vdda vss vss en enable vbp vbp icomp icomp ready ready}
    lobira_converter  {} {vdda vdda vss vss en enable ref_en ref_en ref_hi ref_hi vin vin vref_lo vref_lo
                          vref_hi vref_hi vbp vbp iout ifine}
    lobira_mirror     {} {vdda vdda vss vss en enable trim0 trim0 trim1 trim1 trim2 trim2 trim3 trim3 trim4 trim4
                          iin ifine icomp icomp iout iring}
    lobira_oscillator v  {vdda vdda vss vss en enable run run vbp vbp iin iring fout fout}
}
set ports {vdda vss en sleep sel0 sel1 run vin vref_lo vref_hi trim0 trim1 trim2 trim3 trim4 fout ready ref_en}
set nets [concat $ports {enable ref_hi vbp icomp ifine iring}]

# placement
# Blocks side by side, their tops on one line, 6 um apart.
load lobira_channel
set gap 6.0
set x 0.0
set top 0.0
set risers {}
foreach {cell flip map} $blocks {
    load $cell
    select top cell
    lassign [box values] left bottom right upper
    if {$flip eq "v"} {
        lassign [list [expr {-$upper}] [expr {-$bottom}]] bottom upper
    }
    set block_ports [block_ports $cell]

    load lobira_channel
    set dx [expr {$x - $left}]
    set dy [expr {$top - $upper}]
    box 0 0 0 0
    if {$flip eq "v"} {
        getcell $cell v child 0 0 parent [um $dx] [um $dy]
    } else {
        getcell $cell child 0 0 parent [um $dx] [um $dy]
    }
    foreach port $block_ports {
        lassign $port name layer px py
        if {![dict exists $map $name]} { error "$cell port $name has no channel net" }
        if {$flip eq "v"} { set py [expr {-$py}] }
        lappend risers [list [dict get $map $name] $layer [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    set x [expr {$x + $right - $left + $gap}]
}
set row_right [expr {$x - $gap}]

# channel tracks
# One Metal5 track a net above the row, the ports' tracks reaching the left edge for their labels.
set pitch 1.2
set width 0.5
set base [expr {$top + 3.0}]
set index 0
foreach net $nets {
    set track($net) [expr {$base + $index * $pitch}]
    set reach($net) {}
    incr index
}
set channel_top [expr {$base + ($index - 1) * $pitch + 2.0}]
set edge -4.0

foreach riser $risers {
    lassign $riser net layer rx ry
    set ty $track($net)
    switch $layer {
        metal3 - via3 {
            rect metal3 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ty + 0.2}]
            square via3 $rx $ty 0.15
            square metal4 $rx $ty 0.25
        }
        metal4 - via4 {
            # as wide as the mirror's columns, which stand 0.5 um apart
            rect metal4 [expr {$rx - 0.1}] [expr {$ry - 0.1}] [expr {$rx + 0.1}] [expr {$ty}]
        }
        default { error "port $net on $layer: risers start on metal3 or metal4" }
    }
    square via4 $rx $ty 0.15
    lappend reach($net) $rx
}
foreach net $nets {
    if {$reach($net) eq {}} { error "net $net has no block port" }
    set xs [lsort -real $reach($net)]
    set from [expr {[lsearch $ports $net] >= 0 ? $edge : [lindex $xs 0] - 0.3}]
    set ty $track($net)
    rect metal5 $from [expr {$ty - $width / 2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + $width / 2}]
}

# port labels on the tracks at the left edge
set index 1
foreach net $ports {
    set ty $track($net)
    box [um $edge] [um [expr {$ty - $width / 2}]] [um [expr {$edge + 1.0}]] [um [expr {$ty + $width / 2}]]
    label $net c metal5
    port make $index
    incr index
}

select top cell
save lobira_channel
lef write lobira_channel.lef -hide
quit -noprompt

# Lobira V-to-I converter, placed from the kit's device generators and wired in straight metal

# Magic would load the last run's cells from this folder and draw over them, so start clean.
foreach old [glob -nocomplain lobira_converter*.mag lobira_converter*.gds] { file delete $old }
load lobira_converter
snap internal

proc um {v} { return [format "%.3fum" [expr {round($v*200.0)/200.0}]] }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {layer x y} { rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }

# Every terminal is collected as {band net x y kind}. A band is the routing channel of one row:
# D and S drop into the band below their row on metal3 (kind 2), gates rise into the band above
# on the generators' metal2 (kind 0), rings on metal2 from their own via1 (kind 1). Metal2 can't
# pass a drain beside the gate contact, which is why D and S go up to metal3 first.
set terminals {}
proc terminal {band net x y {kind 0} {centre 0}} { lappend ::terminals [list $band $net $x $y $kind $centre] }

# devices
# Neighbouring rings sit 0.4 um apart so their wells merge, and a metal1 bridge joins them,
# so a row has one bulk tie.
proc subcell {name body} {
  if {[lsearch [cellname list allcells] $name] < 0} {
    load $name
    box 0 0 0 0
    eval $body
    save $name
    load lobira_converter
  }
}
proc place {name x y} {
  box 0 0 0 0
  getcell $name child 0 0 parent [um $x] [um $y]
}
proc mos {type x y w l d g s row {flavour lv} {side high}} {
  set dx [expr {max($l/2.0 + 0.19, 0.285)}]
  set gy [expr {max($w, 0.3)/2.0 + 0.22}]
  set name [string map {. p} lobira_converter_[string map {lv ""} $flavour]${type}_${w}_${l}]
  subcell $name "sg13g2::sg13_${flavour}_${type}_draw \[dict merge \[sg13g2::sg13_${flavour}_${type}_defaults\] {w $w l $l guard 1}\]"
  place $name $x $y
  terminal ${row}_low $d [expr {$x - $dx}] $y 2 $x
  terminal ${row}_low $s [expr {$x + $dx}] $y 2 $x
  # the gate contact on the side away from the band is too small a metal2 area on its own
  if {$side eq "high"} {
    terminal ${row}_high $g $x [expr {$y + $gy}]
    if {$w < 1 || $l < 1} { rect metal2 [expr {$x-0.1}] [expr {$y-$gy-0.8}] [expr {$x+0.1}] [expr {$y-$gy}] }
  } else {
    terminal ${row}_low $g $x [expr {$y - $gy}]
    if {$w < 1 || $l < 1} { rect metal2 [expr {$x-0.1}] [expr {$y+$gy}] [expr {$x+0.1}] [expr {$y+$gy+0.8}] }
  }
  return [list $dx $gy]
}
proc row {type y row devices {side high}} {
  set x 0.0
  set previous 0.0
  set first 1
  set last lv
  foreach device $devices {
    lassign $device w l d g s flavour
    if {$flavour eq ""} { set flavour lv }
    set dx [expr {max($l/2.0 + 0.19, 0.285)}]
    if {$first} {
      set x [expr {$dx + 0.51}]
      set first 0
    } else {
      # thick-oxide devices keep their marker clear of thin ones
      set gap [expr {$flavour ne $last ? 1.0 : 0.0}]
      set left [expr {$x + $previous + 0.43}]
      set x [expr {$x + $previous + 0.66 + 0.4 + $gap + $dx + 0.66}]
      rect metal1 $left [expr {$y-0.1}] [expr {$x - $dx - 0.43}] [expr {$y+0.1}]
    }
    lassign [mos $type $x $y $w $l $d $g $s $row $flavour $side] dx gy
    set previous $dx
    set last $flavour
  }
  # bulk tie from the left ring side
  set bulk [expr {$type eq "pmos" ? "vdda" : "vss"}]
  set first [lindex $devices 0]
  set gy [expr {max([lindex $first 0], 0.3)/2.0 + 0.22}]
  if {$side eq "high"} {
    terminal ${row}_high $bulk 0.0 [expr {$y + $gy + 0.37}] 1
  } else {
    terminal ${row}_low $bulk 0.0 [expr {$y - $gy - 0.37}] 1
  }
  return [expr {$x + $previous + 0.66}]
}

set rows {
  mirror pmos 24 high {
    {1 4 vlim vbp lbias1} {1 4 lbias1 vbp lbias2} {1 4 lbias2 vbp lbias3} {1 4 lbias3 vbp vdda}
    {2.2 3 diode tbias vdda} {0.5 0.5 diode en vdda} {0.5 0.5 enb en vdda}
    {2 4 iout diode vdda} {2 4 x diode vdda} {2 4 iout diode vdda} {2 4 x diode vdda}
    {2 4 diode diode vdda}
    {2 4 x diode vdda} {2 4 iout diode vdda} {2 4 x diode vdda} {2 4 iout diode vdda}
  }
  pair pmos 27 high {
    {0.5 0.5 tbias en vdda} {1.6 2 tbias tbias vdda} {8 2 tail tbias vdda}
    {2 0.5 src_in ref_en tail} {2 0.5 src_ref ref_enb tail}
    {1 2 vdda vdda vdda}
    {1 2 din_p vin src_in} {1 2 din_x x src_in} {1 2 drp rg src_ref} {1 2 drx x src_ref}
    {1 2 drx x src_ref} {1 2 drp rg src_ref} {1 2 din_x x src_in} {1 2 din_p vin src_in}
    {1 2 vdda vdda vdda}
    {0.5 2 rg ref_en vdda} {0.5 1 ref_enb_top enb vdda} {0.5 1 ref_enb ref_en ref_enb_top}
    {0.5 1 ref_hib_top enb vdda} {0.5 1 ref_hib ref_hi ref_hib_top}
    {0.5 1 mid_in ref_enb kin} {0.5 1 kin enb vdda} {0.5 1 mid_ref ref_en kref} {0.5 1 kref enb vdda}
  }
  sinks nmos 30 high {
    {2 8 load load vss} {2 8 gate load vss}
    {1 2 tbias vlim sink1} {1 2 sink1 vlim sink2} {1 2 sink2 vlim sink3} {1 2 sink3 vlim tsrc} {1 0.5 tsrc en vss}
    {1 2 lim vlim vss} {1 2 lim vlim vss} {1 2 vlim vlim ldio1} {1 2 lim vlim vss} {1 2 lim vlim vss}
    {1 2 ldio1 vlim ldio2} {1 2 ldio2 vlim ldio3} {1 2 ldio3 vlim vss}
    {0.5 0.5 enb en enb_mid} {0.5 0.5 enb_mid en vss} {0.5 0.5 gate enb vss} {0.5 0.5 vlim enb vss} {0.5 0.5 tail enb vss}
  }
  stage nmos 20 low {
    {1 16 diode gate deg}
    {0.5 1 rg ref_en rsel} {0.5 1 rsel ref_hib vref_lo} {0.5 1 rsel ref_hi vref_hi}
    {0.5 0.7 ref_enb ref_en vss} {0.5 0.7 ref_hib ref_hi vss}
    {2 0.7 gate ref_enb mid_in} {1 0.7 mid_in ref_enb din_x} {2 0.7 gate ref_en mid_ref} {1 0.7 mid_ref ref_en drx}
    {2 0.7 load ref_enb din_p hv} {2 0.7 load ref_en drp hv} {0.5 0.7 ref_enb enb vss hv} {0.5 0.7 ref_hib enb vss hv}
    {0.5 0.7 din_p ref_en vss hv} {0.5 0.7 din_x ref_en vss hv} {0.5 0.7 src_in ref_en vss hv}
    {0.5 0.7 drp ref_enb vss hv} {0.5 0.7 drx ref_enb vss hv} {0.5 0.7 src_ref ref_enb vss hv}
  }
}

# Rows are stacked downwards with room for two routing bands between them. The bottom row routes
# every terminal into the band below it.
set y 0.0
set width 0.0
set rowy_top {}
foreach {name type gap side devices} $rows {
  set y [expr {$y - $gap}]
  set right [row $type $y $name $devices $side]
  set width [expr {max($width, $right)}]
  set half 0.0
  foreach device $devices { set half [expr {max($half, max([lindex $device 0], 0.3)/2.0 + 1.05)}] }
  dict set rowy_top ${name}_high [expr {$y + $half}]
  dict set rowy_top ${name}_low [expr {$y - $half}]
}

# resistors
# Equal straight segments in series, the chain running up and down so both ends are at the top,
# and a shorted dummy strip at each end of the row, beside the device rows.
set segment_rset 96.5
set segment_rdeg 96.25
set rtop -14.0
dict set rowy_top resistors_high [expr {$rtop + 0.7}]
set pitch 2.0
set strips {}
lappend strips [list dummy $segment_rset]
for {set i 0} {$i < 12} {incr i} { lappend strips [list rset $segment_rset] }
for {set i 0} {$i < 4} {incr i} { lappend strips [list rdeg $segment_rdeg] }
lappend strips [list dummy $segment_rset]
# Magic writes rppd without the EXTBlock layer at its contact ends, so each segment is written
# to GDS, given EXTBlock over its pSD and SalBlock as the kit's cell has, and read back read-only.
gds readonly true
foreach length [list $segment_rset $segment_rdeg] {
  set tag [string map {. p} $length]
  subcell lobira_converter_rdraw_$tag "sg13g2::rppd_draw \[dict merge \[sg13g2::rppd_defaults\] {w 1 l $length bar 0 guard 0}\]"
  load lobira_converter_rdraw_$tag
  gds write lobira_converter_rdraw_$tag.gds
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
} lobira_converter_rdraw_$tag.gds lobira_converter_rseg_$tag.gds lobira_converter_rseg_$tag
  load lobira_converter
  gds read [file normalize lobira_converter_rseg_$tag.gds]
  load lobira_converter
}
set x [expr {$width + 3.0}]
set padx {}
foreach strip $strips {
  lassign $strip kind length
  set cy [expr {$rtop - $length/2.0}]
  place lobira_converter_rseg_[string map {. p} $length] $x $cy
  set top [expr {$cy + $length/2.0 + 0.24}]
  set bottom [expr {$cy - $length/2.0 - 0.24}]
  lappend padx [list $kind $x $top $bottom]
  set x [expr {$x + $pitch}]
}
set width [expr {max($width, $x)}]

proc link {a b y} { rect metal2 [expr {$a-0.15}] [expr {$y-0.15}] [expr {$b+0.15}] [expr {$y+0.15}] }
proc chain {strips net1 net2} {
  set count [llength $strips]
  for {set i 0} {$i < $count - 1} {incr i} {
    lassign [lindex $strips $i] kind xa top bottom
    lassign [lindex $strips [expr {$i+1}]] kind xb topb bottomb
    if {$i % 2 == 0} { link $xa $xb [expr {min($bottom, $bottomb)}] } else { link $xa $xb [expr {min($top, $topb)}] }
  }
  lassign [lindex $strips 0] kind x top bottom
  terminal resistors_high $net1 $x $top
  lassign [lindex $strips end] kind x top bottom
  terminal resistors_high $net2 $x $top
}
chain [lrange $padx 1 12] x vss
chain [lrange $padx 13 16] deg lim
foreach strip [list [lindex $padx 0] [lindex $padx end]] {
  lassign $strip kind x top bottom
  rect metal2 [expr {$x-0.15}] $bottom [expr {$x+0.15}] $top
  terminal resistors_high vss $x $top
}

# routing bands
# Each band holds one metal4 track a net, the tracks tie to metal3 trunks at the left edge.
set nets {vdda vss en enb vin vbp iout x gate load tail tbias vlim diode deg lim tsrc enb_mid
  lbias1 lbias2 lbias3 sink1 sink2 sink3 ldio1 ldio2 ldio3
  ref_en ref_hi vref_lo vref_hi ref_enb ref_hib ref_enb_top ref_hib_top rg rsel
  src_in src_ref din_p din_x drp drx mid_in mid_ref kin kref}
set trunk {}
set i 0
foreach net $nets {
  dict set trunk $net [expr {-2.0 - 1.0*$i}]
  incr i
}
set bands {}
foreach t $terminals { dict lappend bands [lindex $t 0] $t }
set span {}
dict for {band list} $bands {
  set used {}
  foreach t $list { if {[lsearch $used [lindex $t 1]] < 0} { lappend used [lindex $t 1] } }
  set high [string match *_high $band]
  set k 0
  foreach net $used {
    if {$high} {
      set ty [expr {[dict get $rowy_top $band] + 2.5 + 0.8*$k}]
    } else {
      set ty [expr {[dict get $rowy_top $band] - 2.5 - 0.8*$k}]
    }
    set tx [dict get $trunk $net]
    set right $tx
    foreach t $list {
      if {[lindex $t 1] ne $net} continue
      lassign $t b n sx sy kind
      if {$kind == 2} {
        # pad out the small drain metal2 to the minimum area, away from the gate
        set out [expr {$sx < [lindex $t 5] ? -0.35 : 0.35}]
        rect metal2 [expr {min($sx, $sx+$out)-0.15}] [expr {$sy-0.15}] [expr {max($sx, $sx+$out)+0.15}] [expr {$sy+0.15}]
        via via2 $sx $sy
        rect metal3 [expr {$sx-0.15}] [expr {min($sy,$ty)-0.15}] [expr {$sx+0.15}] [expr {max($sy,$ty)+0.15}]
      } else {
        if {$kind == 1} { via via1 $sx $sy }
        rect metal2 [expr {$sx-0.15}] [expr {min($sy,$ty)-0.15}] [expr {$sx+0.15}] [expr {max($sy,$ty)+0.15}]
        via via2 $sx $ty
        rect metal3 [expr {$sx-0.15}] [expr {$ty-0.25}] [expr {$sx+0.15}] [expr {$ty+0.25}]
      }
      via via3 $sx $ty
      set right [expr {max($right, $sx)}]
    }
    rect metal4 [expr {$tx-0.15}] [expr {$ty-0.15}] [expr {$right+0.15}] [expr {$ty+0.15}]
    via via3 $tx $ty
    dict lappend span $net $ty
    incr k
  }
}

# compensation capacitor
# Four 29 um squares in a 2 by 2 array, the bottom plates on one metal5 plane (vss) and the
# top plates on one TopMetal1 plane (gate).
set capx {-37.0 -69.0}
set capy {-20.0 -52.0}
subcell lobira_converter_cmim {sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 29 l 29}]}
foreach cx $capx {
  foreach cy $capy { place lobira_converter_cmim $cx $cy }
}
rect metal5 -84.1 -67.1 -21.9 -4.9
rect metal6 -83.3 -66.3 -22.7 -5.7
set strap_vss -3.0
set strap_gate -6.0
rect metal5 -22.0 [expr {$strap_vss-1.0}] [expr {[dict get $trunk vss]+0.5}] [expr {$strap_vss+1.0}]
rect metal5 -23.0 -6.0 -21.9 [expr {$strap_vss+1.0}]
set vx [dict get $trunk vss]
rect metal4 [expr {$vx-0.3}] [expr {$strap_vss-0.3}] [expr {$vx+0.3}] [expr {$strap_vss+0.3}]
via via4 $vx $strap_vss
via via3 $vx $strap_vss
dict lappend span vss $strap_vss
set gx [dict get $trunk gate]
rect metal6 -23.0 [expr {$strap_gate-1.5}] [expr {$gx+1.5}] [expr {$strap_gate+1.5}]
rect metal5 [expr {$gx-1.2}] [expr {$strap_gate-1.2}] [expr {$gx+1.2}] [expr {$strap_gate+1.2}]
rect via5 [expr {$gx-0.6}] [expr {$strap_gate-0.6}] [expr {$gx+0.6}] [expr {$strap_gate+0.6}]
rect metal4 [expr {$gx-0.3}] [expr {$strap_gate-0.3}] [expr {$gx+0.3}] [expr {$strap_gate+0.3}]
via via4 $gx $strap_gate
via via3 $gx $strap_gate
dict lappend span gate $strap_gate

# trunks and labels
set ports {vdda vss en ref_en ref_hi vin vref_lo vref_hi vbp iout}
dict for {net ys} $span {
  set tx [dict get $trunk $net]
  set low [tcl::mathfunc::min {*}$ys]
  set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 1.0)}]
  rect metal3 [expr {$tx-0.15}] [expr {$low-0.15}] [expr {$tx+0.15}] [expr {$high+0.15}]
  box [um [expr {$tx-0.15}]] [um [expr {$high-0.15}]] [um [expr {$tx+0.15}]] [um [expr {$high+0.15}]]
  label $net c metal3
  set index [lsearch $ports $net]
  if {$index >= 0} { port make [expr {$index+1}] }
}

writeall force
quit -noprompt

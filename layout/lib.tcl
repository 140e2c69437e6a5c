# drawing helpers shared by the block scripts, in um
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc r {layer x1 y1 x2 y2} {
  box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
  paint $layer
}
proc sq {layer x y half} { r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# vias whose metals run on in y
proc via1 {x y} {
  sq via1 $x $y 0.13
  r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
  sq via2 $x $y 0.14
  r metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
  sq metal3 $x $y 0.2
}
proc via3 {x y} {
  sq via3 $x $y 0.16
  r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  sq metal4 $x $y 0.2
}
proc via4 {x y} {
  sq via4 $x $y 0.59
  sq metal4 $x $y 0.65
  sq metal5 $x $y 0.8
}

# metal4 from a metal3 rail at y1 to a metal3 bus at y2
proc drop {x y1 y2} {
  via3 $x $y1
  via3 $x $y2
  r metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# metal3 buses, 0.5 wide, drawn at the end over the span of their taps
proc touch {net x} {
  global span
  if {![info exists span($net)]} { set span($net) [list $x $x] }
  lassign $span($net) lo hi
  set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# one kit device in its own cell, drawn by Magic's generator
proc device {model w l} {
  global half
  set name [string map {. p} "${model}_w${w}_l${l}"]
  if {[lsearch [cellname list allcells] $name] < 0} {
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l viagl 100]]
    sky130::sky130_fd_pr__${model}_draw $params
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set half($name) [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
  }
  return $name
}

# a row of devices {model w l left gate right body}, every terminal on its own
# net's rail: sources, drains and bodies below, gates above; order, if given,
# sets the lower and upper rails from the devices outwards
proc row {name devices {order {}}} {
  global rail half
  set cells {}
  foreach d $devices { lappend cells [device {*}[lrange $d 0 2]] }
  load $name -silent

  lassign $order bottom top
  foreach d $devices {
    lassign $d model w l left gate right body
    foreach net [list $left $right $body] { if {[lsearch $bottom $net] < 0} { lappend bottom $net } }
    if {[lsearch $top $gate] < 0} { lappend top $gate }
  }
  set height 0
  foreach d $devices { set height [expr {max($height, [lindex $d 1])}] }
  set i 0
  foreach net $bottom { set y($net,b) [expr {-1.4 - 0.8 * $i}]; incr i }
  set i 0
  foreach net $top { set y($net,t) [expr {$height + 1.6 + 0.8 * $i}]; incr i }

  # place, then drop each terminal onto its rail
  set x 0.0
  set last ""
  set wells {}
  foreach d $devices cell $cells {
    lassign $d model w l left gate right body
    set type [string index $model 0]
    lassign $half($cell) hx hy
    if {$last ne ""} { set x [expr {$x + ($type eq $last ? 1.0 : 2.2)}] }
    set xc [expr {$x + $hx}]
    set yc [expr {$w / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $xc] [u $yc]
    if {$type eq "p"} { lappend wells [list [expr {$xc - $hx - 0.3}] [expr {$yc - $hy - 0.3}] [expr {$xc + $hx + 0.3}] [expr {$yc + $hy + 0.3}]] }

    set sd [expr {$l / 2.0 + 0.145}]
    foreach {xt net} [list [expr {$xc - $sd}] $left [expr {$xc + $sd}] $right [expr {$xc - $hx}] $body] {
      via1 $xt 0.16
      r metal2 [expr {$xt - 0.13}] 0.32 [expr {$xt + 0.13}] [expr {$y($net,b) - 0.2}]
      via2 $xt $y($net,b)
      lappend from($net,b) $xt
    }
    r metal1 [expr {$xc - 0.145}] -0.5 [expr {$xc + 0.145}] -0.17
    r metal1 [expr {$xc - 0.145}] [expr {$w + 0.17}] [expr {$xc + 0.145}] [expr {$w + 0.49}]
    via1 $xc [expr {$w + 0.33}]
    r metal2 [expr {$xc - 0.13}] [expr {$w + 0.33}] [expr {$xc + 0.13}] [expr {$y($gate,t) + 0.2}]
    via2 $xc $y($gate,t)
    lappend from($gate,t) $xc

    set x [expr {$xc + $hx}]
    set last $type
  }

  # one well over each group of pmos
  foreach b $wells { r nwell {*}$b }
  for {set i 1} {$i < [llength $wells]} {incr i} {
    lassign [lindex $wells [expr {$i - 1}]] ax1 ay1 ax2 ay2
    lassign [lindex $wells $i] bx1 by1 bx2 by2
    if {$bx1 - $ax2 < 1.5} { r nwell $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}] }
  }

  # nets on both sides are joined past the last device
  set x [expr {$x + 0.8}]
  foreach net $top {
    if {[info exists y($net,b)]} {
      via2 $x $y($net,b)
      via2 $x $y($net,t)
      r metal2 [expr {$x - 0.14}] $y($net,b) [expr {$x + 0.14}] $y($net,t)
      set x [expr {$x + 0.7}]
    }
  }
  set width [expr {$x + 0.3}]
  foreach key [array names y] {
    r metal3 [expr {[tcl::mathfunc::min {*}$from($key)] - 0.3}] [expr {$y($key) - 0.2}] $width [expr {$y($key) + 0.2}]
  }

  foreach key [array names y] {
    lassign [split $key ,] net side
    if {$side eq "b" || ![info exists y($net,b)]} { set rail($name,$net) $y($key) }
  }
  set rail($name,width) [expr {$width + 0.5}]
  set rail($name,top) [expr {$height + 1.2 + 0.8 * [llength $top]}]
  set rail($name,bottom) [expr {-1.0 - 0.8 * [llength $bottom]}]
}

# switches: pass nmos, inverter, pass pmos
proc swcell {name pw nw iw} {
  row $name [list \
    [list nfet_01v8_lvt $nw 0.15 A EN B VSS] \
    [list nfet_01v8 0.42 0.15 VSS EN ENB VSS] \
    [list pfet_01v8 $iw 0.15 ENB EN VDD VDD] \
    [list pfet_01v8_lvt $pw 0.35 B ENB A VDD]]
}

# one mim capacitor in its own cell, drawn by the kit's generator
proc mimcell {name w l} {
  load $name -silent
  box values 0 0 0 0
  sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
}

# a port label on metal3 at a point
proc pin {net x y} {
  box values [u $x] [u [expr {$y - 0.1}]] [u $x] [u [expr {$y + 0.1}]]
  label $net c metal3
}


# as row, with rails only as long as they need to be: a net that stays in the row
# spans its own taps and joins its two sides in a column after its last device,
# rails that don't overlap share a track, and the nets in keep run to the row's end
# for the level above
proc tightrow {name devices keep} {
  global rail half
  set cells {}
  foreach d $devices { lappend cells [device {*}[lrange $d 0 2]] }
  load $name -silent

  # last device on each net
  set i 0
  foreach d $devices {
    lassign $d model w l left gate right body
    foreach net [list $left $gate $right $body] { set final($net) $i }
    incr i
  }
  set height 0
  foreach d $devices { set height [expr {max($height, [lindex $d 1])}] }

  # places and taps
  set x 0.0
  set last ""
  set i 0
  set places {}
  set joins {}
  foreach d $devices cell $cells {
    lassign $d model w l left gate right body
    set type [string index $model 0]
    lassign $half($cell) hx hy
    if {$last ne ""} { set x [expr {$x + ($type eq $last ? 1.0 : 2.2)}] }
    set xc [expr {$x + $hx}]
    lappend places $xc
    set sd [expr {$l / 2.0 + 0.145}]
    foreach {xt net} [list [expr {$xc - $sd}] $left [expr {$xc + $sd}] $right [expr {$xc - $hx}] $body] {
      lappend from($net,b) $xt
    }
    lappend from($gate,t) $xc
    set x [expr {$xc + $hx}]
    set last $type
    foreach net [lsort -unique [list $left $gate $right $body]] {
      if {$final($net) == $i && $net ni $keep && [info exists from($net,b)] && [info exists from($net,t)]} {
        set x [expr {$x + 0.6}]
        lappend joins [list $net $x]
        lappend from($net,b) $x
        lappend from($net,t) $x
        set x [expr {$x + 0.2}]
      }
    }
    incr i
  }
  set x [expr {$x + 0.8}]
  foreach net $keep {
    if {[info exists from($net,b)] && [info exists from($net,t)]} {
      lappend joins [list $net $x]
      lappend from($net,b) $x
      lappend from($net,t) $x
      set x [expr {$x + 0.7}]
    }
  }
  set width [expr {$x + 0.3}]

  # tracks, kept nets first, then the rest from the left
  foreach side {b t} {
    set spans {}
    foreach key [array names from *,$side] {
      set net [lindex [split $key ,] 0]
      set lo [expr {[tcl::mathfunc::min {*}$from($key)] - 0.3}]
      set hi [expr {$net in $keep ? $width : [tcl::mathfunc::max {*}$from($key)] + 0.3}]
      lappend spans [list $net $lo $hi [expr {$net in $keep ? 0 : 1}]]
    }
    set ends {}
    foreach s [lsort -real -index 1 [lsort -integer -index 3 $spans]] {
      lassign $s net lo hi
      set k 0
      while {$k < [llength $ends] && [lindex $ends $k] > $lo - 0.3} { incr k }
      if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
      set track($net,$side) $k
      set extent($net,$side) [list $lo $hi]
    }
    set count($side) [llength $ends]
  }
  foreach key [array names track *,b] { set y($key) [expr {-1.4 - 0.8 * $track($key)}] }
  foreach key [array names track *,t] { set y($key) [expr {$height + 1.6 + 0.8 * $track($key)}] }

  # devices, each terminal dropped onto its rail
  set wells {}
  foreach d $devices cell $cells xc $places {
    lassign $d model w l left gate right body
    lassign $half($cell) hx hy
    set yc [expr {$w / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $xc] [u $yc]
    if {[string index $model 0] eq "p"} { lappend wells [list [expr {$xc - $hx - 0.3}] [expr {$yc - $hy - 0.3}] [expr {$xc + $hx + 0.3}] [expr {$yc + $hy + 0.3}]] }
    set sd [expr {$l / 2.0 + 0.145}]
    foreach {xt net} [list [expr {$xc - $sd}] $left [expr {$xc + $sd}] $right [expr {$xc - $hx}] $body] {
      via1 $xt 0.16
      r metal2 [expr {$xt - 0.13}] 0.32 [expr {$xt + 0.13}] [expr {$y($net,b) - 0.2}]
      via2 $xt $y($net,b)
    }
    r metal1 [expr {$xc - 0.145}] -0.5 [expr {$xc + 0.145}] -0.17
    r metal1 [expr {$xc - 0.145}] [expr {$w + 0.17}] [expr {$xc + 0.145}] [expr {$w + 0.49}]
    via1 $xc [expr {$w + 0.33}]
    r metal2 [expr {$xc - 0.13}] [expr {$w + 0.33}] [expr {$xc + 0.13}] [expr {$y($gate,t) + 0.2}]
    via2 $xc $y($gate,t)
  }
  foreach b $wells { r nwell {*}$b }
  for {set i 1} {$i < [llength $wells]} {incr i} {
    lassign [lindex $wells [expr {$i - 1}]] ax1 ay1 ax2 ay2
    lassign [lindex $wells $i] bx1 by1 bx2 by2
    if {$bx1 - $ax2 < 1.5} { r nwell $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}] }
  }
  foreach j $joins {
    lassign $j net xj
    via2 $xj $y($net,b)
    via2 $xj $y($net,t)
    r metal2 [expr {$xj - 0.14}] $y($net,b) [expr {$xj + 0.14}] $y($net,t)
  }
  foreach key [array names extent] {
    lassign $extent($key) lo hi
    r metal3 $lo [expr {$y($key) - 0.2}] $hi [expr {$y($key) + 0.2}]
  }

  foreach net $keep {
    if {[info exists y($net,b)]} { set rail($name,$net) $y($net,b) } elseif {[info exists y($net,t)]} { set rail($name,$net) $y($net,t) }
  }
  set rail($name,width) [expr {$width + 0.5}]
  set rail($name,top) [expr {$height + 1.2 + 0.8 * $count(t)}]
  set rail($name,bottom) [expr {-1.0 - 0.8 * $count(b)}]
}

# switch terminals dropped on metal4 to their buses, at the cell's east end
proc hook {cell x0 y0 pins} {
  global rail bus
  set k 0
  foreach {port net} $pins {
    set x [expr {$x0 + $rail($cell,width) - 0.8 - 1.0 * $k}]
    drop $x [expr {$y0 + $rail($cell,$port)}] $bus($net)
    touch $net $x
    incr k
  }
}

# one device a finger, from a pattern of letters and their table
proc fingers {pattern table} {
  set out {}
  foreach c [split $pattern ""] { lappend out [dict get $table $c] }
  return $out
}

# rows stacked down from y = 0 in the cell being drawn, each net that leaves its row
# tapped at the row's east end; returns the y under the last row
proc stack {rows} {
  global rail taps
  set y 0.0
  foreach name $rows {
    set y [expr {$y - $rail($name,top)}]
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 [u $y]
    foreach key [array names rail $name,*] {
      set net [lindex [split $key ,] 1]
      if {$net in {width top bottom}} { continue }
      lappend taps($net) [list [expr {$rail($name,width) - 0.5}] [expr {$y + $rail($key)}]]
    }
    set y [expr {$y + $rail($name,bottom) - 1.0}]
  }
  return $y
}

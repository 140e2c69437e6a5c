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

# a row of devices {model w l left gate right body}, abutted from x = 0, every terminal
# on its own net's rail: sources, drains and bodies below, gates above. order is
# {bottom top}, each side's rails from the devices outwards, and names every net of its
# side once; "." keeps a track free for a shield. Options, as a dict:
#   partner {A B B A}: a tap of A runs on past its own rail to B's rail where that lies
#     farther out, so that the two nets of a pair get the same taps and crossings
#   rejoin 1: the first net joined past the last device is joined once more after the
#     others, so that the last column of a pair has the same neighbours as the first
#   inner {a b}: nets that stay in the row; their rails span their own taps only, and
#     one on both sides is joined in a column right after the last device it touches
# Sets rail(NAME,net) (its bottom rail where it has one), rail(NAME,width|top|bottom),
# track(NAME,net,b|t) for every rail, spare(NAME) for the free tracks, and rowx(NAME),
# rowspan(NAME) for the devices' x centres and their span.
proc row {name devices order {options {}}} {
  global rail half track spare rowx rowspan
  set partner [expr {[dict exists $options partner] ? [dict get $options partner] : {}}]
  set rejoin [expr {[dict exists $options rejoin] && [dict get $options rejoin]}]
  set inner [expr {[dict exists $options inner] ? [dict get $options inner] : {}}]
  if {[llength $order] != 2} { error "row $name: the order is {bottom top}" }
  lassign $order bottom top
  foreach side {bottom top} {
    set seen {}
    foreach net [set $side] {
      if {$net ne "." && $net in $seen} { error "row $name: $net twice in the $side order" }
      lappend seen $net
    }
  }
  foreach d $devices {
    lassign $d model w l left gate right body
    foreach net [list $left $right $body] {
      if {$net ni $bottom} { error "row $name: the bottom order does not name $net" }
      set used($net,b) 1
    }
    if {$gate ni $top} { error "row $name: the top order does not name $gate" }
    set used($gate,t) 1
  }
  foreach net $bottom { if {$net ne "." && ![info exists used($net,b)]} { error "row $name: no device has $net below" } }
  foreach net $inner { if {$net ni $bottom && $net ni $top} { error "row $name: inner net $net is in neither order" } }
  set i 0
  foreach d $devices {
    foreach net [lrange $d 3 6] { set final($net) $i }
    incr i
  }
  foreach net $top { if {$net ne "." && ![info exists used($net,t)]} { error "row $name: no device has $net as a gate" } }

  set cells {}
  foreach d $devices { lappend cells [device {*}[lrange $d 0 2]] }
  load $name -silent

  set height 0
  foreach d $devices { set height [expr {max($height, [lindex $d 1])}] }
  set spare($name) {}
  set i 0
  foreach net $bottom {
    set yr [expr {-1.4 - 0.8 * $i}]
    if {$net eq "."} { lappend spare($name) $yr } else { set y($net,b) $yr }
    incr i
  }
  set i 0
  foreach net $top {
    set yr [expr {$height + 1.6 + 0.8 * $i}]
    if {$net eq "."} { lappend spare($name) $yr } else { set y($net,t) $yr }
    incr i
  }

  # place, then drop each terminal onto its rail
  set x 0.0
  set last ""
  set wells {}
  set rowx($name) {}
  set i 0
  foreach d $devices cell $cells {
    lassign $d model w l left gate right body
    set type [string index $model 0]
    lassign $half($cell) hx hy
    if {$last ne ""} { set x [expr {$x + ($type eq $last ? 1.0 : 2.2)}] }
    set xc [expr {$x + $hx}]
    lappend rowx($name) $xc
    set yc [expr {$w / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $xc] [u $yc]
    if {$type eq "p"} { lappend wells [list [expr {$xc - $hx - 0.3}] [expr {$yc - $hy - 0.3}] [expr {$xc + $hx + 0.3}] [expr {$yc + $hy + 0.3}]] }

    set sd [expr {$l / 2.0 + 0.145}]
    foreach {xt net} [list [expr {$xc - $sd}] $left [expr {$xc + $sd}] $right [expr {$xc - $hx}] $body] {
      set yend $y($net,b)
      if {[dict exists $partner $net]} { set yend [expr {min($yend, $y([dict get $partner $net],b))}] }
      via1 $xt 0.16
      r metal2 [expr {$xt - 0.13}] 0.32 [expr {$xt + 0.13}] [expr {$yend - 0.2}]
      via2 $xt $y($net,b)
      lappend from($net,b) $xt
    }
    r metal1 [expr {$xc - 0.145}] -0.5 [expr {$xc + 0.145}] -0.17
    r metal1 [expr {$xc - 0.145}] [expr {$w + 0.17}] [expr {$xc + 0.145}] [expr {$w + 0.49}]
    via1 $xc [expr {$w + 0.33}]
    set yend $y($gate,t)
    if {[dict exists $partner $gate]} { set yend [expr {max($yend, $y([dict get $partner $gate],t))}] }
    r metal2 [expr {$xc - 0.13}] [expr {$w + 0.33}] [expr {$xc + 0.13}] [expr {$yend + 0.2}]
    via2 $xc $y($gate,t)
    lappend from($gate,t) $xc

    set x [expr {$xc + $hx}]
    set last $type

    # inner nets on both sides that end here are joined in a column of their own
    foreach net [lsort -unique [lrange $d 3 6]] {
      if {$net in $inner && $final($net) == $i && [info exists y($net,b)] && [info exists y($net,t)]} {
        set x [expr {$x + 0.6}]
        via2 $x $y($net,b)
        via2 $x $y($net,t)
        r metal2 [expr {$x - 0.14}] $y($net,b) [expr {$x + 0.14}] $y($net,t)
        lappend from($net,b) $x
        lappend from($net,t) $x
        set x [expr {$x + 0.2}]
      }
    }
    incr i
  }
  set rowspan($name) $x

  # one well over each group of pmos
  foreach b $wells { r nwell {*}$b }
  for {set i 1} {$i < [llength $wells]} {incr i} {
    lassign [lindex $wells [expr {$i - 1}]] ax1 ay1 ax2 ay2
    lassign [lindex $wells $i] bx1 by1 bx2 by2
    if {$bx1 - $ax2 < 1.5} { r nwell $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}] }
  }

  # nets on both sides are joined past the last device, in the top order
  set x [expr {$x + 0.8}]
  set joins {}
  foreach net $top { if {$net ni $inner && [info exists y($net,b)] && [info exists y($net,t)]} { lappend joins $net } }
  if {$rejoin && [llength $joins] > 1} { lappend joins [lindex $joins 0] }
  foreach net $joins {
    via2 $x $y($net,b)
    via2 $x $y($net,t)
    r metal2 [expr {$x - 0.14}] $y($net,b) [expr {$x + 0.14}] $y($net,t)
    set x [expr {$x + 0.7}]
  }
  set width [expr {$x + 0.3}]
  foreach key [array names y] {
    set net [lindex [split $key ,] 0]
    set end [expr {$net in $inner ? [tcl::mathfunc::max {*}$from($key)] + 0.3 : $width}]
    r metal3 [expr {[tcl::mathfunc::min {*}$from($key)] - 0.3}] [expr {$y($key) - 0.2}] $end [expr {$y($key) + 0.2}]
  }

  foreach key [array names y] {
    lassign [split $key ,] net side
    set track($name,$net,$side) $y($key)
    if {$net in $inner} { continue }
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
    [list pfet_01v8_lvt $pw 0.35 B ENB A VDD]] \
    {{A B VSS ENB VDD} {EN ENB}}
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

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int2.tcl
drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

swcell int2_sw 3.5 1.5 0.84
mimcell mim 11.18 11.18

load int2 -silent
set dx 14.6
set dy 14.5
set xmin -12.0
set ybot -5.79
set ytop [expr {3 * $dy + 5.79}]

# buses next to the array: top plates above, outputs and bottom plates below, with
# VSS lines between the two outputs and between the two virtual grounds
set bus(tsp) [expr {$ytop + 2.0}]
set bus(tsn) [expr {$ytop + 3.0}]
set y [expr {$ybot - 2.0}]
set shields {}
foreach net {OUTP - OUTN bsp vgp - vgn bsn} {
  if {$net eq "-"} { lappend shields $y } else { set bus($net) $y }
  set y [expr {$y - 1.0}]
}

# six units in a ring of dummies, {column row c0 c1}: each side's Cint on a diagonal
# about the centre, Cs p above Cs n in the middle column
set plan {
  {1 2 vgp OUTP} {2 2 bsp tsp} {3 2 vgn OUTN}
  {1 1 vgn OUTN} {2 1 bsn tsn} {3 1 vgp OUTP}
}

# c1 leaves on metal4 in the gap east of its column: the near track for a unit whose
# track runs away from the other unit of the column, the far track for one that passes
# it. c0 leaves on metal5, upper units from the gap above over the slot between capm
# and the c1 strip, lower units from the gap below. The lower units' tracks land between
# the drops of the bottom switch row.
set tracks {}
foreach unit $plan {
  lassign $unit i j c0 c1
  set x [expr {$i * $dx}]
  set y [expr {$j * $dy}]
  box values 0 0 0 0
  getcell mim child 0 0 parent [u $x] [u $y]

  set up [string match ts* $c1]
  set far [expr {($j == 2) != $up}]
  set xt [expr {$x + ($far ? 7.7 : 7.0)}]
  r metal4 [expr {$x + 6.3}] [expr {$y - 0.8}] [expr {$xt + 0.2}] [expr {$y + 0.8}]
  r metal4 [expr {$xt - 0.2}] $y [expr {$xt + 0.2}] $bus($c1)
  via3 $xt $bus($c1)
  touch $c1 $xt
  lappend tracks $xt

  if {$j == 2} {
    set xm [expr {$x + 5.34}]
    set ym [expr {$y + $dy / 2}]
    r metal4 [expr {$x + 3.9}] [expr {$y + 4.6}] [expr {$x + 4.66}] [expr {$ym + 0.65}]
    r metal4 [expr {$x + 3.9}] [expr {$ym - 0.65}] [expr {$xm + 0.65}] [expr {$ym + 0.65}]
  } else {
    set xm [expr {$x + 1.5}]
    set ym [expr {$y - $dy / 2}]
    r metal4 [expr {$xm - 0.65}] [expr {$ym - 0.65}] [expr {$xm + 0.65}] [expr {$y - 5.0}]
  }
  via4 $xm $ym
  r metal5 [expr {$xm - 0.8}] $bus($c0) [expr {$xm + 0.8}] $ym
  via4 $xm $bus($c0)
  via3 $xm $bus($c0)
  touch $c0 $xm
  lappend tracks $xm
}

# dummy ring, each dummy shorted and joined to its neighbours on metal3
for {set j 0} {$j < 4} {incr j} {
  for {set i 0} {$i < 5} {incr i} {
    if {$i > 0 && $i < 4 && $j > 0 && $j < 3} { continue }
    set x [expr {$i * $dx}]
    set y [expr {$j * $dy}]
    box values 0 0 0 0
    getcell mim child 0 0 parent [u $x] [u $y]
    r metal4 [expr {$x + 4.5}] [expr {$y - 0.8}] [expr {$x + 6.2}] [expr {$y + 0.8}]
    if {($j == 0 || $j == 3) && $i < 4} { r metal3 [expr {$x + 6.4}] [expr {$y - 2}] [expr {$x + $dx - 6.4}] [expr {$y + 2}] }
    if {($i == 0 || $i == 4) && $j < 3} { r metal3 [expr {$x - 2}] [expr {$y + 5.7}] [expr {$x + 2}] [expr {$y + $dy - 5.7}] }
  }
}

# a switch row centred on the array, with a metal4 drop from each terminal rail to its bus
proc putrow {cell y names} {
  global rail dx xmin
  set step [expr {$rail($cell,width) + 0.8}]
  set x [expr {2.0 * $dx - 0.5 * $step * [llength $names] + 0.5}]
  set out {}
  foreach n $names {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    lappend out $x
    set x [expr {$x + $step}]
  }
  set xmin [expr {min($xmin, [lindex $out 0] - 6.0)}]
  return $out
}

# top plates: the switch row and its buses above
set ya [expr {$ytop + 4.5 - $rail(int2_sw,bottom)}]
set y [expr {$ya + $rail(int2_sw,top) + 1.0}]
foreach net {VSS VDD INP INN VREFP VREFN P1D SDP SDN} {
  set bus($net) $y
  set y [expr {$y + 1.0}]
}
set upper {
  {tsp INP P1D} {tsp VREFP SDP} {tsp VREFN SDN}
  {tsn VREFP SDN} {tsn VREFN SDP} {tsn INN P1D}
}
foreach x [putrow int2_sw $ya $upper] nets $upper {
  lassign $nets a b en
  hook int2_sw $x $ya [list A $a B $b EN $en VDD VDD VSS VSS]
}

# bottom plates: the switch row and the buses that OTA2 shares below it
set yc [expr {$bus(bsn) - 1.5 - $rail(int2_sw,top)}]
set y [expr {$yc + $rail(int2_sw,bottom) - 1.0}]
foreach net {VDD VCM P1 P2 VSS IB P2D} {
  set bus($net.low) $y
  set y [expr {$y - 1.0}]
}
set ylow $y
set lower {{bsp VCM.low P1.low} {bsp vgp P2.low} {bsn vgn P2.low} {bsn VCM.low P1.low}}
set rowc [putrow int2_sw $yc $lower]
set rowcend [expr {[lindex $rowc end] + $rail(int2_sw,width)}]
foreach x $rowc nets $lower {
  lassign $nets a b en
  hook int2_sw $x $yc [list A $a B $b EN $en VDD VDD.low VSS VSS.low]
}

# supply rails on metal4 along the west edge, tapped by each supply bus, and the dummy
# ring on VSS
proc tap {x y} { foreach step {-0.6 0.0 0.6} { via3 [expr {$x + $step}] $y } }
set railx(VSS) [expr {$xmin + 1.2}]
set railx(VDD) [expr {$xmin + 3.6}]
foreach net {VSS VDD} {
  set x $railx($net)
  r metal4 [expr {$x - 1.0}] [expr {$ylow + 0.5}] [expr {$x + 1.0}] [expr {$bus(SDN) + 0.5}]
  foreach key [list $net $net.low] {
    tap $x $bus($key)
    touch $key [expr {$x - 0.8}]
  }
}
r metal3 [expr {$xmin + 0.2}] -1.0 -6.4 1.0
tap $railx(VSS) 0.0

# OTA2 rows under the low buses, each net that leaves its row on a metal4 spine east
# of the rows; fingers of a pair alternate, and every row ends in dummies shorted to
# its rail
row int2_ota_p [fingers ebmedPQQPNOONd {
  e {pfet_01v8 5 2 VDD VDD VDD VDD} b {pfet_01v8 5 2 IB IB VDD VDD} m {pfet_01v8 5 2 vbn IB VDD VDD}
  d {pfet_01v8 1.25 2 VDD VDD VDD VDD}
  P {pfet_01v8 1.25 2 mirp mirp VDD VDD} Q {pfet_01v8 1.25 2 OUTP mirp VDD VDD}
  N {pfet_01v8 1.25 2 mirn mirn VDD VDD} O {pfet_01v8 1.25 2 OUTN mirn VDD VDD}
}] {{vbn mirp OUTP IB OUTN mirn VDD} {VDD IB mirp mirn}}
row int2_ota_in [fingers dABBAd {
  d {nfet_01v8 4 1 VSS VSS VSS VSS} A {nfet_01v8 4 1 mirp INP tail VSS} B {nfet_01v8 4 1 mirn INN tail VSS}
}] {{mirp tail mirn VSS} {INP VSS INN}}
row int2_ota_t [fingers dtBd {
  d {nfet_01v8 4 8 VSS VSS VSS VSS} t {nfet_01v8 4 8 tail vbn VSS VSS} B {nfet_01v8 4 8 vbn vbn VSS VSS}
}] {{VSS tail vbn} {VSS vbn}}
row int2_ota_c [fingers dpnnpd {
  d {nfet_01v8 1 7 VSS VSS VSS VSS} p {nfet_01v8 1 7 OUTP cmfb VSS VSS} n {nfet_01v8 1 7 OUTN cmfb VSS VSS}
}] {{OUTP VSS OUTN} {VSS cmfb}}
# the clock inverters' pmos come first, so that the VDD rail runs the whole length of
# the cmfb_top rail and parts it from the p2b rail, whose edge would kick it while it floats
row int2_ota_sw [list \
  [list pfet_01v8 0.84 0.15 p1b P1 VDD VDD] [list pfet_01v8 0.84 0.15 p2b P2 VDD VDD] \
  [list nfet_01v8 0.42 0.15 p1b P1 VSS VSS] [list nfet_01v8 0.42 0.15 p2b P2 VSS VSS] \
  [list nfet_01v8 0.42 0.15 refresh_lp P2 VSS VSS] [list nfet_01v8 0.42 0.15 refresh_ln P2 VSS VSS] \
  [list nfet_01v8 0.42 0.15 cmfb_top P2 vbn VSS] [list nfet_01v8 0.42 0.15 cmfb_top P1 cmfb VSS] \
  [list nfet_01v8 0.42 0.15 refresh_hp P1 OUTP VSS] [list nfet_01v8 0.42 0.15 refresh_lp P1 OUTP VSS] \
  [list nfet_01v8 0.42 0.15 refresh_hn P1 OUTN VSS] [list nfet_01v8 0.42 0.15 refresh_ln P1 OUTN VSS] \
  [list pfet_01v8 0.42 0.15 refresh_hp p1b OUTP VDD] [list pfet_01v8 0.42 0.15 refresh_lp p1b OUTP VDD] \
  [list pfet_01v8 0.42 0.15 refresh_hn p1b OUTN VDD] [list pfet_01v8 0.42 0.15 refresh_ln p1b OUTN VDD] \
  [list pfet_01v8 0.42 0.15 refresh_hp p2b VDD VDD] [list pfet_01v8 0.42 0.15 refresh_hn p2b VDD VDD]] \
  {{p1b p2b VDD cmfb_top vbn cmfb VSS OUTP OUTN refresh_lp refresh_hp refresh_hn refresh_ln} {P1 P2 p1b p2b}}

# cmfb capacitors {size c0 c1}, each plate dropped on metal4 to a rail below
set caps {
  {5 cmfb OUTP} {3.54 cmfb_top refresh_hp} {3.54 cmfb_top refresh_lp}
  {3.54 cmfb_top refresh_ln} {3.54 cmfb_top refresh_hn} {5 cmfb OUTN}
}
foreach size {5 3.54} { mimcell mim[string map {. p} $size] $size $size }
load int2 -silent

set y [expr {$ylow - 1.0}]
set xs 0.0
foreach name {int2_ota_p int2_ota_in int2_ota_t int2_ota_c int2_ota_sw} {
  set y [expr {$y - $rail($name,top)}]
  box values 0 0 0 0
  getcell $name child 0 0 parent [u $xs] [u $y]
  foreach key [array names rail $name,*] {
    set net [lindex [split $key ,] 1]
    if {$net in {width top bottom}} { continue }
    lappend taps($net) [list [expr {$xs + $rail($name,width) - 0.5}] [expr {$y + $rail($key)}]]
  }
  set y [expr {$y + $rail($name,bottom) - 1.0}]
}
# cmfb and cmfb_top float for a phase each, so their rails go at the bottom between
# VSS shields: no other plate's drop crosses them, and their own drops cross the p and
# n rails alike, which all run the row's full width
set capnets {OUTP refresh_hp refresh_lp refresh_ln refresh_hn OUTN - cmfb_top - cmfb -}
set x $xs
set ycap [expr {$y - 4.5}]
foreach c $caps {
  lassign $c size top bottom
  set x [expr {$x + $size / 2.0 + 1.5}]
  box values 0 0 0 0
  getcell mim[string map {. p} $size] child 0 0 parent [u $x] [u $ycap]
  set bot($x,$size) [list $top $bottom]
  set x [expr {$x + $size / 2.0 + 1.5}]
}
set capright $x
set k 0
set capshields {}
foreach net $capnets {
  set yk [expr {$ycap - 4.5 - 1.0 * $k}]
  if {$net eq "-"} { lappend capshields $yk } else { set capy($net) $yk }
  incr k
}
foreach key [array names bot] {
  lassign [split $key ,] x size
  lassign $bot($key) top bottom
  set xt [expr {$x - 0.73}]
  r metal4 [expr {$xt - 0.5}] [expr {$ycap + $size / 2.0 - 0.5}] [expr {$xt + 0.5}] $capy($top)
  via3 $xt $capy($top)
  set xb [expr {$x + $size / 2.0 + 0.67}]
  r metal4 [expr {$xb - 0.24}] $ycap [expr {$xb + 0.24}] $capy($bottom)
  via3 $xb $capy($bottom)
}
set capleft [expr {$xs + 1.0}]
foreach net $capnets {
  if {$net eq "-"} { continue }
  r metal3 $capleft [expr {$capy($net) - 0.2}] $capright [expr {$capy($net) + 0.2}]
  lappend taps($net) [list $capright $capy($net)]
}
foreach y $capshields {
  r metal3 $capleft [expr {$y - 0.2}] $capright [expr {$y + 0.2}]
  lappend taps(VSS) [list $capright $y]
}

# spines: external nets run up to their buses, clear of the array's tracks
set outside {VSS VDD P1 P2 IB OUTP OUTN INP INN}
set target(INP) $bus(vgn)
set target(INN) $bus(vgp)
foreach net {OUTP OUTN} { set target($net) $bus($net) }
foreach net {VSS VDD P1 P2 IB} { set target($net) $bus($net.low) }
set xspine 0.0
foreach key [array names rail *,width] { set xspine [expr {max($xspine, $rail($key))}] }
set xspine [expr {max($xs + $xspine + 1.5, $capright + 1.5, $rowcend + 1.0)}]
# the inputs sit apart with VSS between them, each beside its own output
set last {OUTP INN VSS INP OUTN}
# cmfb and cmfb_top each between quiet spines
set order {P1 P2 VDD cmfb vbn cmfb_top IB}
foreach net [lsort [array names taps]] { if {$net ni [concat $order $last]} { lappend order $net } }
foreach net [concat $order $last] {
  if {[llength $taps($net)] < 2 && $net ni $outside} { continue }
  foreach xtrack [lsort -real $tracks] {
    if {abs($xspine - $xtrack) < 1.3} { set xspine [expr {$xtrack + 1.3}] }
  }
  set lo 1e9
  set hi -1e9
  foreach t $taps($net) {
    lassign $t x y
    r metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$xspine + 0.2}] [expr {$y + 0.2}]
    via3 $xspine $y
    set lo [expr {min($lo, $y)}]
    set hi [expr {max($hi, $y)}]
  }
  if {$net in $outside} {
    set hi $target($net)
    via3 $xspine $hi
    touch [dict get {VSS VSS.low VDD VDD.low P1 P1.low P2 P2.low IB IB.low OUTP OUTP OUTN OUTN INP vgn INN vgp} $net] $xspine
  }
  r metal4 [expr {$xspine - 0.2}] $lo [expr {$xspine + 0.2}] $hi
  set xspine [expr {$xspine + 1.0}]
}

# shields from the VSS spine to the end of the buses they part
set east [expr {max([lindex $span(OUTP) 1], [lindex $span(vgp) 1], [lindex $span(vgn) 1])}]
foreach y $shields {
  r metal3 [expr {$xmin + 0.2}] [expr {$y - 0.25}] [expr {$east + 0.5}] [expr {$y + 0.25}]
  tap $railx(VSS) $y
}

# port labels at the west edge, where every port's bus ends
foreach net {INP INN VREFP VREFN P1D SDP SDN OUTP OUTN VCM.low P1.low P2.low IB.low P2D.low} { touch $net $xmin }
foreach key [array names bus] {
  lassign $span($key) lo hi
  set y $bus($key)
  r metal3 [expr {$lo - 0.5}] [expr {$y - 0.25}] [expr {$hi + 0.5}] [expr {$y + 0.25}]
  set net [lindex [split $key .] 0]
  if {[string match ts* $net] || ([info exists bus($net.low)] && $key eq $net)} { continue }
  box values [u [expr {$lo - 0.3}]] [u [expr {$y - 0.2}]] [u [expr {$lo - 0.3}]] [u [expr {$y + 0.2}]]
  label $net c metal3
}

select top cell
puts "int2 size: [box size]"
gds write build/layout/int2.gds
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int1.tcl
drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

swcell sw4_core 12 5 1
swcell sw_core 3.5 1.5 0.84

# each switch is signed off alone too, from its own labelled copy
foreach name {sw sw4} {
  load $name -silent
  box values 0 0 0 0
  getcell ${name}_core child 0 0 parent 0 0
  foreach net {A B EN VDD VSS} {
    set x [expr {$rail(${name}_core,width) - 0.5}]
    r metal3 [expr {$x - 0.8}] [expr {$rail(${name}_core,$net) - 0.2}] $x [expr {$rail(${name}_core,$net) + 0.2}]
    box values [u [expr {$x - 0.4}]] [u [expr {$rail(${name}_core,$net) - 0.1}]] [u [expr {$x - 0.4}]] [u [expr {$rail(${name}_core,$net) + 0.1}]]
    label $net c metal3
  }
}

# mim unit and its dummy
mimcell mim 11.18 11.18

load int1 -silent
set dx 14.6
set dy 14.5
set xmin -12.0
set xmax [expr {7 * $dx + 8.0}]

# 24 units in a ring of dummies: columns 1 and 6 Cint p, 2 and 5 Cint n, Cs p and n in
# 3 and 4, each side's four units about the centre, and the two units 4 point-symmetric
# about it (p in row 2, n in row 3)
set plan {
  {vgp OUTP} {vgn OUTN} {bsp tsp}  {bsn tsn}  {vgn OUTN} {vgp OUTP}
  {vgp OUTP} {vgn OUTN} {bsn tsn}  {bsp tsp4} {vgn OUTN} {vgp OUTP}
  {vgp OUTP} {vgn OUTN} {bsn tsn4} {bsp tsp}  {vgn OUTN} {vgp OUTP}
  {vgp OUTP} {vgn OUTN} {bsp tsp}  {bsn tsn}  {vgn OUTN} {vgp OUTP}
}
# top-plate tracks on metal5 above each column, bottom-plate tracks on metal2 below;
# via4 can't sit on the mim contact, so the top plate reaches its track in the gap
# above, and via2 can't sit under capm, so a track under the column takes a tab below
array set ttrack {
  1,OUTP -0.6 2,OUTN -0.6 5,OUTN -0.6 6,OUTP -0.6
  3,tsp -4.4 3,tsn4 -1.2 3,tsn 2.0 4,tsn -4.4 4,tsp4 -1.2 4,tsp 2.0
}
array set btrack {1,vgp 5.3 2,vgn 5.3 5,vgn 5.3 6,vgp 5.3 3,bsp 5.3 3,bsn -3.0 4,bsn 5.3 4,bsp -3.0}

set ytop [expr {5 * $dy + 5.79}]
set ybot -5.79
array set extent {}
for {set j 0} {$j < 6} {incr j} {
  for {set i 0} {$i < 8} {incr i} {
    set x [expr {$i * $dx}]
    set y [expr {$j * $dy}]
    box values 0 0 0 0
    getcell mim child 0 0 parent [u $x] [u $y]
    if {$i == 0 || $i == 7 || $j == 0 || $j == 5} {
      r metal4 [expr {$x + 4.5}] [expr {$y - 0.8}] [expr {$x + 6.2}] [expr {$y + 0.8}]
      if {($j == 0 || $j == 5) && $i < 7} { r metal3 [expr {$x + 6.4}] [expr {$y - 2}] [expr {$x + $dx - 6.4}] [expr {$y + 2}] }
      if {($i == 0 || $i == 7) && $j < 5} { r metal3 [expr {$x - 2}] [expr {$y + 5.7}] [expr {$x + 2}] [expr {$y + $dy - 5.7}] }
      continue
    }
    lassign [lindex $plan [expr {($j - 1) * 6 + $i - 1}]] bnet tnet
    set xt [expr {$x + $ttrack($i,$tnet)}]
    r metal4 [expr {$xt - 0.65}] [expr {$y + 5.0}] [expr {$xt + 0.65}] [expr {$y + $dy / 2}]
    via4 $xt [expr {$y + $dy / 2}]
    set xb [expr {$x + $btrack($i,$bnet)}]
    set yb $y
    if {$btrack($i,$bnet) < 4.86} {
      set yb [expr {$y - 6.6}]
      r metal3 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$y - 5.5}]
    }
    via2 $xb $yb
    foreach {key at} [list t,$i,$tnet [expr {$y + $dy / 2}] b,$i,$bnet $yb] {
      if {![info exists extent($key)]} { set extent($key) [list $at $at] }
      lassign $extent($key) lo hi
      set extent($key) [list [expr {min($lo, $at)}] [expr {max($hi, $at)}]]
    }
  }
}

# the cells of a switch row, centred on the array, with a metal4 drop from each
# terminal rail to its bus
proc putrow {cell y names} {
  global rail dx xmin xmax
  set step [expr {$rail($cell,width) + 0.8}]
  set x [expr {3.5 * $dx - 0.5 * $step * [llength $names] + 0.5}]
  set out {}
  foreach n $names {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    lappend out $x
    set x [expr {$x + $step}]
  }
  set xmin [expr {min($xmin, [lindex $out 0] - 4.0)}]
  set xmax [expr {max($xmax, $x)}]
  return $out
}

# top plates: tsp and tsn buses, the sw4 row, shared buses, the sw row, tsp4 and tsn4 buses
set bus(tsp) [expr {$ytop + 2.0}]
set bus(tsn) [expr {$ytop + 3.0}]
set ya [expr {$ytop + 4.5 - $rail(sw4_core,bottom)}]
set y [expr {$ya + $rail(sw4_core,top) + 1.0}]
foreach net {VSS VDD VINP VINN VCM VREFP VREFN SIN SCM SDP SDN SCM4 SREF} {
  set bus($net) $y
  set y [expr {$y + 1.0}]
}
set yb [expr {$y - $rail(sw_core,bottom)}]
set bus(tsp4) [expr {$yb + $rail(sw_core,top) + 1.0}]
set bus(tsn4) [expr {$bus(tsp4) + 1.0}]

set upper {
  {tsp VINP SIN} {tsp VCM SCM} {tsp VREFP SDP} {tsp VREFN SDN}
  {tsn VREFP SDN} {tsn VREFN SDP} {tsn VCM SCM} {tsn VINN SIN}
}
foreach x [putrow sw4_core $ya $upper] nets $upper {
  lassign $nets a b en
  hook sw4_core $x $ya [list A $a B $b EN $en VDD VDD VSS VSS]
}
set upper {
  {tsp4 VINP SIN} {tsp4 VCM SCM4} {tsp4 VREFP SREF} {tsp4 VREFP SDP} {tsp4 VREFN SDN}
  {tsn4 VREFP SDN} {tsn4 VREFN SDP} {tsn4 VREFN SREF} {tsn4 VCM SCM4} {tsn4 VINN SIN}
}
foreach x [putrow sw_core $yb $upper] nets $upper {
  lassign $nets a b en
  hook sw_core $x $yb [list A $a B $b EN $en VDD VDD VSS VSS]
}

# bottom plates: bsp bsn vgp vgn buses, the sw4 row, then the buses that OTA1 shares
set bus(bsp) [expr {$ybot - 2.0}]
set bus(bsn) [expr {$ybot - 3.0}]
set bus(vgp) [expr {$ybot - 4.0}]
set bus(vgn) [expr {$ybot - 6.5}]
set yc [expr {$ybot - 8.0 - $rail(sw4_core,top)}]
set y [expr {$yc + $rail(sw4_core,bottom) - 1.0}]
foreach net {VDD VCM P1 P2 IB P1D OUTP VSS OUTN P2D} {
  set bus($net.low) $y
  set y [expr {$y - 1.0}]
}
set ylow $y
set lower {{bsp VCM.low P1.low} {bsp vgp P2.low} {bsn vgn P2.low} {bsn VCM.low P1.low}}
set rowc [putrow sw4_core $yc $lower]
set rowcend [expr {[lindex $rowc end] + $rail(sw4_core,width)}]
foreach x $rowc nets $lower {
  lassign $nets a b en
  hook sw4_core $x $yc [list A $a B $b EN $en VDD VDD.low VSS VSS.low]
}

# array tracks to their buses
foreach key [array names extent] {
  lassign [split $key ,] side i net
  lassign $extent($key) lo hi
  set x [expr {$i * $dx}]
  if {$side eq "t"} {
    set xt [expr {$x + $ttrack($i,$net)}]
    if {$net eq "OUTP" || $net eq "OUTN"} {
      set yend $bus($net.low)
      set lo $hi
    } else {
      set yend $bus($net)
    }
    r metal5 [expr {$xt - 0.8}] $lo [expr {$xt + 0.8}] $yend
    via4 $xt $yend
    via3 $xt $yend
    touch [expr {$net in {OUTP OUTN} ? "$net.low" : $net}] $xt
  } else {
    set xb [expr {$x + $btrack($i,$net)}]
    r metal2 [expr {$xb - 0.2}] $hi [expr {$xb + 0.2}] $bus($net)
    via2 $xb $bus($net)
    touch $net $xb
  }
}

# buses, the supply and VCM spines on the left, and the dummy ring on VSS
set k 0
foreach net {VSS VDD VCM} {
  set x [expr {$xmin + 0.5 + 1.0 * $k}]
  drop $x $bus($net.low) $bus($net)
  touch $net $x
  touch $net.low $x
  incr k
}
r metal3 [expr {$xmin + 0.3}] -1.0 -6.4 1.0
via3 [expr {$xmin + 0.5}] 0.0

# OTA1 rows under the low buses, each net that leaves its row on a metal4 spine
# east of the rows; fingers of a pair alternate, and every row ends in dummies
# shorted to its rail. Each finger is drawn as its own device of the width that the
# schematic's nf gives it, because the models bin on the finger width.
row ota_p [fingers ebmedPQQPNOONd {
  e {pfet_01v8 5 2 VDD VDD VDD VDD} b {pfet_01v8 5 2 IB IB VDD VDD} m {pfet_01v8 5 2 vbn IB VDD VDD}
  d {pfet_01v8 7.5 2 VDD VDD VDD VDD}
  P {pfet_01v8 7.5 2 mirp mirp VDD VDD} Q {pfet_01v8 7.5 2 OUTP mirp VDD VDD}
  N {pfet_01v8 7.5 2 mirn mirn VDD VDD} O {pfet_01v8 7.5 2 OUTN mirn VDD VDD}
}] {{vbn mirp OUTP VDD OUTN mirn IB} {VDD IB mirp mirn}}
row ota_in [fingers dABBAABBAd {
  d {nfet_01v8 30 2 VSS VSS VSS VSS} A {nfet_01v8 30 2 mirp INP tail VSS} B {nfet_01v8 30 2 mirn INN tail VSS}
}] {{mirp tail mirn VSS} {INP VSS INN}}
row ota_t [fingers dttBttd {
  d {nfet_01v8 9 7 VSS VSS VSS VSS} t {nfet_01v8 9 7 tail vbn VSS VSS} B {nfet_01v8 6 7 vbn vbn VSS VSS}
}] {{VSS tail vbn} {VSS vbn}}
row ota_c [fingers dpnnpd {
  d {nfet_01v8 9 7 VSS VSS VSS VSS} p {nfet_01v8 9 7 OUTP cmfb VSS VSS} n {nfet_01v8 9 7 OUTN cmfb VSS VSS}
}] {{VSS OUTP OUTN} {VSS cmfb}}
row ota_sw [list \
  [list nfet_01v8 0.42 0.15 p1b P1 VSS VSS] [list nfet_01v8 0.42 0.15 p2b P2 VSS VSS] \
  [list nfet_01v8 0.42 0.15 refresh_lp P2 VSS VSS] [list nfet_01v8 0.42 0.15 refresh_ln P2 VSS VSS] \
  [list nfet_01v8 0.42 0.15 cmfb_top P2 vbn VSS] [list nfet_01v8 0.42 0.15 cmfb_top P1 cmfb VSS] \
  [list nfet_01v8 0.42 0.15 refresh_hp P1 OUTP VSS] [list nfet_01v8 0.42 0.15 refresh_lp P1 OUTP VSS] \
  [list nfet_01v8 0.42 0.15 refresh_hn P1 OUTN VSS] [list nfet_01v8 0.42 0.15 refresh_ln P1 OUTN VSS] \
  [list pfet_01v8 0.42 0.15 refresh_hp p1b OUTP VDD] [list pfet_01v8 0.42 0.15 refresh_lp p1b OUTP VDD] \
  [list pfet_01v8 0.42 0.15 refresh_hn p1b OUTN VDD] [list pfet_01v8 0.42 0.15 refresh_ln p1b OUTN VDD] \
  [list pfet_01v8 0.42 0.15 refresh_hp p2b VDD VDD] [list pfet_01v8 0.42 0.15 refresh_hn p2b VDD VDD] \
  [list pfet_01v8 0.84 0.15 p1b P1 VDD VDD] [list pfet_01v8 0.84 0.15 p2b P2 VDD VDD]] \
  {{p1b p2b VSS vbn cmfb_top cmfb refresh_lp refresh_hp OUTP VDD OUTN refresh_hn refresh_ln} {P1 P2 p1b p2b}}

# cmfb capacitors {size top bottom}, each plate dropped on metal4 to a rail below
set caps {
  {14 cmfb OUTP} {12 cmfb_top refresh_hp} {12 cmfb_top refresh_lp}
  {12 cmfb_top refresh_ln} {12 cmfb_top refresh_hn} {14 cmfb OUTN}
}
foreach size {14 12} { mimcell mim$size $size $size }
load int1 -silent

set y [expr {$ylow - 1.0}]
set xs 0.0
foreach name {ota_p ota_in ota_t ota_c ota_sw} {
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
set capnets {OUTP refresh_hp refresh_lp cmfb cmfb_top refresh_ln refresh_hn OUTN}
set x $xs
set ycap [expr {$y - 8.0}]
foreach c $caps {
  lassign $c size top bottom
  set x [expr {$x + $size / 2.0 + 1.5}]
  box values 0 0 0 0
  getcell mim$size child 0 0 parent [u $x] [u $ycap]
  set bot($x,$size) [list $top $bottom]
  set x [expr {$x + $size / 2.0 + 1.5}]
}
set capright $x
set k 0
# the plate tracks start 2.5 um below the largest capacitor, for the MIM's 1.2 um to metal3
set capbottom [expr {$ycap - [tcl::mathfunc::max {*}[lmap c $caps {lindex $c 0}]] / 2.0}]
foreach net $capnets { set capy($net) [expr {$capbottom - 2.5 - 1.0 * $k}]; incr k }
foreach key [array names bot] {
  lassign [split $key ,] x size
  lassign $bot($key) top bottom
  set xt [expr {$x - 0.73}]
  r metal4 [expr {$xt - 0.5}] [expr {$ycap + $size / 2.0 - 0.5}] [expr {$xt + 0.5}] $capy($top)
  via3 $xt $capy($top)
  set xb [expr {$x + $size / 2.0 + 0.67}]
  r metal4 [expr {$xb - 0.24}] $ycap [expr {$xb + 0.24}] $capy($bottom)
  via3 $xb $capy($bottom)
  foreach {net at} [list $top $xt $bottom $xb] {
    if {![info exists capx($net)]} { set capx($net) $at }
    set capx($net) [expr {min($capx($net), $at)}]
  }
}
foreach net $capnets {
  r metal3 [expr {$capx($net) - 0.3}] [expr {$capy($net) - 0.2}] $capright [expr {$capy($net) + 0.2}]
  lappend taps($net) [list $capright $capy($net)]
}

# spines: external nets run up to their buses
set outside {VSS VDD P1 P2 IB OUTP OUTN INP INN}
set target(INP) $bus(vgn)
set target(INN) $bus(vgp)
foreach net {VSS VDD P1 P2 IB OUTP OUTN} { set target($net) $bus($net.low) }
set xspine 0.0
foreach key [array names rail *,width] { set xspine [expr {max($xspine, $rail($key))}] }
set xspine [expr {max($xs + $xspine + 1.5, $capright + 1.5, $rowcend + 1.0)}]
# the inputs sit apart with VSS between them, each beside its own output
set last {OUTP INN VSS INP OUTN}
set order {}
foreach net [lsort [array names taps]] { if {$net ni $last} { lappend order $net } }
foreach net [concat $order $last] {
  if {[llength $taps($net)] < 2 && $net ni $outside} { continue }
  if {$net eq "OUTP"} { set xspine [expr {$xspine + 1.5}] }
  foreach key [array names ttrack {*,OUT*}] {
    set xstack [expr {[lindex [split $key ,] 0] * $dx + $ttrack($key)}]
    if {abs($xspine - $xstack) < 1.3} { set xspine [expr {$xstack + 1.3}] }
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
    touch [dict get {VSS VSS.low VDD VDD.low P1 P1.low P2 P2.low IB IB.low OUTP OUTP.low OUTN OUTN.low INP vgn INN vgp} $net] $xspine
  }
  r metal4 [expr {$xspine - 0.2}] $lo [expr {$xspine + 0.2}] $hi
  set xspine [expr {$xspine + 1.0}]
}

# ports run on to the west edge, where the top level meets them
foreach net {P1D.low P2D.low IB.low} { touch $net $xmin }
foreach key [array names bus] {
  lassign $span($key) lo hi
  set y $bus($key)
  set net [lindex [split $key .] 0]
  set port [expr {![string match ts* $net] && !([info exists bus($net.low)] && $key eq $net)}]
  set internal [expr {$net in {bsp bsn vgp vgn}}]
  if {$port && !$internal} { set lo [expr {$xmin + 0.5}] }
  r metal3 [expr {$lo - 0.5}] [expr {$y - 0.25}] [expr {$hi + 0.5}] [expr {$y + 0.25}]
  if {!$port} { continue }
  box values [u [expr {$lo - 0.3}]] [u [expr {$y - 0.2}]] [u [expr {$lo - 0.3}]] [u [expr {$y + 0.2}]]
  label $net c metal3
}

select top cell
puts "int1 size: [box size]"
gds write build/layout/int1.gds
foreach name {sw sw4} {
  load $name
  gds write build/layout/$name.gds
}
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/revsd.tcl
drc off
snap internal
source layout/lib.tcl

foreach block {int1 int2 comp clkgen ctrl bias} { gds read build/layout/$block.gds }

# block outlines and pin positions, in um of the block's own origin
proc outline {block} {
  load $block -silent
  select top cell
  lassign [box values] x1 y1 x2 y2
  return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}
proc pinat {block name} {
  load $block -silent
  select top cell
  if {[catch {findlabel $name}]} { error "$block has no label $name" }
  lassign [box values] x1 y1
  return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

# wiring: each block pin and the net it joins
array set wiring {
  int1 {VINP VINP VINN VINN VREFP VREFP VREFN VREFN VCM VCM P1 P1 P1D P1D P2 P2 P2D P2D
        SIN SIN SCM SCM SCM4 SCM4 SREF SREF SDP SDP SDN SDN IB ib1 OUTP x1p OUTN x1n VDD VDD VSS VSS}
  int2 {INP x1p INN x1n VREFP VREFP VREFN VREFN VCM VCM P1 P1 P1D P1D P2 P2 P2D P2D
        SDP SDP SDN SDN IB ib2 OUTP x2p OUTN x2n VDD VDD VSS VSS}
  bias {IBIAS IBIAS IB1 ib1 IB2 ib2 PD pds VDD VDD VSS VSS}
  clkgen {CLK CLK PD PD PDS pds P1 P1 P1D P1D P2 P2 P2D P2D VDD VDD VSS VSS}
  ctrl {P1D P1D P2D P2D Q DOUT QB QB TEST1 TEST1 TEST0 TEST0 SIN SIN SCM SCM SCM4 SCM4
        SREF SREF SDP SDP SDN SDN VDD VDD VSS VSS}
}
set ports {VINP VINN VREFP VREFN VCM CLK PD TEST1 TEST0 IBIAS DOUT VDD VSS}

# channel trunks on metal4, west to east: the logic's nets, the supplies, the integrator
# outputs between grounded shields, then the analog inputs and bias lines
set order {CLK TEST1 TEST0 QB PD pds DOUT P1 P1D P2 P2D SIN SCM SCM4 SREF SDP SDN VDD VSS
           shield1 x2n x2p shield2 x1n x1p shield3 ib1 ib2 IBIAS VCM VREFP VREFN VINN VINP}
set x 0.0
foreach net $order {
  set wide [expr {$net in {VDD VSS} ? 0.5 : 0.2}]
  set x [expr {$x + $wide + 0.5}]
  set trunk($net) $x
  set half($net) $wide
  set x [expr {$x + $wide}]
}
set channel [expr {$x + 0.5}]

# comparator at the bottom, its mirror axis under the x2 pair; the columns above it,
# the logic west of the channel with its pins on its east edge, the integrators and
# bias east of it with theirs on the west edge
set gap 2.0
lassign [outline comp] cx1 cy1 cx2 cy2
set at(comp) [list [expr {($trunk(x2p) + $trunk(x2n)) / 2}] [expr {-$cy2 - 12.0}]]
set ybase 0.0
set y $ybase
foreach block {bias int2 int1} {
  lassign [outline $block] x1 y1 x2 y2
  set at($block) [list [expr {$channel + $gap - $x1}] [expr {$y - $y1}]]
  set y [expr {$y + $y2 - $y1 + 6.0}]
}
set ytop $y
foreach block {int1 int2 bias clkgen ctrl} {
  foreach {pin net} $wiring($block) { set pins($block,$pin) [pinat $block $pin] }
}
foreach name {INN INP Q QB VSS VDD CLK} { set pins(comp,$name) [pinat comp $name] }

# branches on metal3 from each column pin to its trunk: {net x1 x2 y half-width}
proc branchlist {} {
  global at wiring pins trunk
  set out {}
  foreach block {int1 int2 bias clkgen ctrl} {
    lassign $at($block) bx by
    foreach {name net} $wiring($block) {
      lassign $pins($block,$name) px py
      set px [expr {$px + $bx}]
      set py [expr {$py + $by}]
      set w [expr {$net in {VDD VSS} ? 0.3 : 0.2}]
      lappend out [list $net $px $trunk($net) $py $w]
    }
  }
  return $out
}

# two branches of different nets that overlap along the channel must keep metal3 spacing
proc clash {branches} {
  foreach a $branches {
    foreach b $branches {
      lassign $a na pa ta ya wa
      lassign $b nb pb tb yb wb
      if {$na eq $nb || max($pa, $ta) < min($pb, $tb) || max($pb, $tb) < min($pa, $ta)} { continue }
      if {abs($ya - $yb) < $wa + $wb + 0.3} { return "$na and $nb at y $ya and $yb" }
    }
  }
  return ""
}

# the logic column starts 40 um up and moves up in 0.5 um steps until no branch of its
# pins meets one of the integrators' pins
for {set shift 0.0} {$shift < 20.0} {set shift [expr {$shift + 0.5}]} {
  set y [expr {$ybase + 40.0 + $shift}]
  foreach block {clkgen ctrl} {
    lassign [outline $block] x1 y1 x2 y2
    set at($block) [list [expr {-$gap - $x2}] [expr {$y - $y1}]]
    set y [expr {$y + $y2 - $y1 + 6.0}]
  }
  set branches [branchlist]
  set met [clash $branches]
  if {$met eq ""} { break }
}
if {$met ne ""} { error "branches $met meet" }

load revsd -silent
foreach block {int1 int2 comp clkgen ctrl bias} {
  lassign $at($block) bx by
  box values 0 0 0 0
  getcell $block child 0 0 parent [u $bx] [u $by]
}

foreach branch $branches {
  lassign $branch net px xt py w
  r metal3 $px [expr {$py - $w}] $xt [expr {$py + $w}]
  via3 $xt $py
  lappend reach($net) $py
}

# the comparator's pins sit on both edges: each net leaves its trunk on metal3 above the
# comparator, drops on metal4 beside it and enters its pin on metal3; x2p and x2n take
# mirror-image paths about the comparator's axis, x2n's drop passing over its west half
lassign $at(comp) bx by
set ylevel [expr {$by + $cy2 + 2.0}]
set reach_x [expr {$cx2 + 1.5}]
foreach {net name xd k} [list \
    x2n INN [expr {$bx - $reach_x}] 0 x2p INP [expr {$bx + $reach_x}] 0 \
    DOUT Q [expr {$bx + $reach_x + 1.0}] 1 QB QB [expr {$bx + $cx1 - 1.5}] 1 \
    VSS VSS [expr {$bx + $cx1 - 2.5}] 2 VDD VDD [expr {$bx + $cx1 - 3.5}] 3 \
    P1 CLK [expr {$bx + $cx1 - 4.5}] 4] {
  lassign $pins(comp,$name) px py
  set px [expr {$px + $bx}]
  set py [expr {$py + $by}]
  set yh [expr {$ylevel + 1.0 * $k}]
  r metal3 $trunk($net) [expr {$yh - 0.2}] $xd [expr {$yh + 0.2}]
  via3 $trunk($net) $yh
  drop $xd $yh $py
  r metal3 $xd [expr {$py - 0.2}] $px [expr {$py + 0.2}]
  lappend reach($net) $yh
}

# shields join VSS above the blocks
foreach net {shield1 shield2 shield3} {
  set reach($net) [concat $reach(x1p) $reach(x2p) $reach(x2n)]
  lappend reach($net) [expr {$ytop + 1.0}]
  via3 $trunk($net) [expr {$ytop + 1.0}]
}
lappend reach(VSS) [expr {$ytop + 1.0}]
via3 $trunk(VSS) [expr {$ytop + 1.0}]
r metal3 [expr {$trunk(VSS) - 0.2}] [expr {$ytop + 0.8}] [expr {$trunk(shield3) + 0.2}] [expr {$ytop + 1.2}]

# ports run up to the top edge and are labelled there
foreach net $ports { lappend reach($net) [expr {$ytop + 3.0}] }
foreach net $order {
  if {![info exists reach($net)]} { error "trunk $net reaches nothing" }
  set lo [tcl::mathfunc::min {*}$reach($net)]
  set hi [tcl::mathfunc::max {*}$reach($net)]
  r metal4 [expr {$trunk($net) - $half($net)}] [expr {$lo - 0.2}] [expr {$trunk($net) + $half($net)}] [expr {$hi + 0.2}]
}
foreach net $ports {
  box values [u $trunk($net)] [u [expr {$ytop + 2.8}]] [u $trunk($net)] [u [expr {$ytop + 2.8}]]
  label $net c metal4
}

select top cell
puts "revsd size: [box size]"
gds write build/layout/revsd.gds
quit -noprompt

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

# wiring: each block pin and the net it joins. VDDL and VSSL are the logic's supplies,
# which meet the integrators' VDD and VSS only at the pins
array set wiring {
  int1 {VINP VINP VINN VINN VREFP VREFP VREFN VREFN VCM VCM P1 P1 P1D P1D P2 P2 P2D P2D
        SIN SIN SCM SCM SCM4 SCM4 SREF SREF SDP SDP SDN SDN IB ib1 OUTP x1p OUTN x1n VDD VDD VSS VSS}
  int2 {INP x1p INN x1n VREFP VREFP VREFN VREFN VCM VCM P1 P1 P1D P1D P2 P2 P2D P2D
        SDP SDP SDN SDN IB ib2 OUTP x2p OUTN x2n VDD VDD VSS VSS}
  bias {IBIAS IBIAS IB1 ib1 IB2 ib2 PD pds VDD VDD VSS VSS}
  clkgen {CLK CLK PD PD PDS pds P1 P1 P1D P1D P2 P2 P2D P2D VDD VDDL VSS VSSL}
  ctrl {P1D P1D P2D P2D Q DOUT QB QB TEST1 TEST1 TEST0 TEST0 SIN SIN SCM SCM SCM4 SCM4
        SREF SREF SDP SDP SDN SDN VDD VDDL VSS VSSL}
  comp {CLK P1 Q DOUT VDD VDDL VSS VSSL}
}
set top {VINP VINN VREFP VREFN VCM}
set bottom {CLK PD TEST1 TEST0 IBIAS DOUT VDD VSS}

# channel trunks on metal4 between the two columns, west to east: x2 between grounded
# shields by the west column that holds int2 and comp, the logic's nets and the phases,
# x1 between shields, then the analog inputs, bias lines and supplies. The nets that only
# ctrl (west) takes lie west of the ones that only clkgen (east) takes, so that branches
# at one height from both sides never meet.
set order {ib2 IBIAS s1 x2n x2p s2 QB DOUT TEST1 TEST0 SDP SDN SIN SCM SCM4 SREF VSSL VDDL
           P2D P1D P2 P1 CLK PD pds s3 x1n x1p s4 ib1 VCM VREFN VREFP VDD VSS VINN VINP}
set x 0.0
foreach net $order {
  set w [expr {$net in {VDD VSS VDDL VSSL} ? 0.5 : 0.2}]
  set x [expr {$x + $w + 0.5}]
  set trunk($net) $x
  set half($net) $w
  set x [expr {$x + $w}]
}
set channel [expr {$x + 0.5}]
set gap 1.5

# places {x y orientation}: the west column, int2 over comp over bias over ctrl, ends 1.5
# um west of the channel and the east column, int1 over clkgen, starts 1.5 um east of it;
# int2, bias and clkgen are mirrored so that every pin faces the channel. Under comp a
# band of five tracks carries x2n and x2p between grounded ones to comp's pins and QB away.
foreach block {int1 int2 comp clkgen ctrl bias} { set box($block) [outline $block] }
proc place {block x y orient} {
  global at
  set at($block) [list $x $y $orient]
}
proc edge {block side} {
  global box at
  lassign $box($block) x1 y1 x2 y2
  lassign $at($block) bx by o
  if {$o eq "h"} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
  return [dict get [list w [expr {$bx + $x1}] e [expr {$bx + $x2}] s [expr {$by + $y1}] n [expr {$by + $y2}]] $side]
}
lassign $box(ctrl) x1 y1 x2 y2
place ctrl [expr {-$gap - $x2}] [expr {-$y1}] 0
lassign $box(bias) x1 y1 x2 y2
place bias [expr {-$gap + $x1}] [expr {[edge ctrl n] + 3.0 - $y1}] h
set band {g0 -11.9 x2n -12.7 x2p -13.5 g1 -14.3 QB -15.1}
lassign $box(comp) x1 y1 x2 y2
place comp [expr {-$gap - 48.7}] [expr {[edge bias n] + 1.7 + 15.3}] 0
lassign $box(int2) x1 y1 x2 y2
place int2 [expr {-$gap + $x1}] [expr {[edge comp n] + 3.0 - $y1}] h
lassign $box(clkgen) x1 y1 x2 y2
place clkgen [expr {$channel + $gap + $x2}] [expr {-$y1}] h
lassign $box(int1) x1 y1 x2 y2
place int1 [expr {$channel + $gap - $x1}] [expr {[edge clkgen n] + 3.0 - $y1}] 0
set ytop [expr {max([edge int1 n], [edge int2 n])}]
set ybot -3.0

# a pin's place in the whole
foreach block {int1 int2 bias clkgen ctrl comp} {
  foreach {name net} $wiring($block) { set pins($block,$name) [pinat $block $name] }
}
foreach name {INP INN QB} { set pins(comp,$name) [pinat comp $name] }
proc pinxy {block name} {
  global at pins
  lassign $pins($block,$name) px py
  lassign $at($block) bx by o
  if {$o eq "h"} { set px [expr {-$px}] }
  return [list [expr {$bx + $px}] [expr {$by + $py}]]
}

load revsd -silent
foreach block {int1 int2 comp clkgen ctrl bias} {
  lassign $at($block) bx by o
  box values 0 0 0 0
  if {$o eq "h"} {
    getcell $block h child 0 0 parent [u $bx] [u $by]
  } else {
    getcell $block child 0 0 parent [u $bx] [u $by]
  }
}

# branches on metal3 from each pin straight to its trunk: {net x1 x2 y half-width}
set branches {}
foreach block {int1 int2 bias clkgen ctrl comp} {
  foreach {name net} $wiring($block) {
    lassign [pinxy $block $name] px py
    set w [expr {$net in {VDD VSS VDDL VSSL} ? 0.3 : 0.2}]
    lappend branches [list $net $px $trunk($net) $py $w]
  }
}
# no two branches of different nets may meet; the places above are chosen so
foreach a $branches {
  foreach b $branches {
    lassign $a na pa ta ya wa
    lassign $b nb pb tb yb wb
    if {$na eq $nb || max($pa, $ta) < min($pb, $tb) - 0.3 || max($pb, $tb) < min($pa, $ta) - 0.3} { continue }
    if {abs($ya - $yb) < $wa + $wb + 0.3} { error "branches of $na and $nb meet at y $ya and $yb" }
  }
}
foreach branch $branches {
  lassign $branch net px xt py w
  r metal3 $px [expr {$py - $w}] $xt [expr {$py + $w}]
  via3 $xt $py
  lappend reach($net) $py
}

# the analog VSS branches of int2 and bias tie every shield they cross
foreach block {int2 bias} {
  lassign [pinxy $block VSS] px py
  foreach net {s1 s2 s3 s4} {
    via3 $trunk($net) $py
    lappend reach($net) $py
  }
}

# under comp: x2n and x2p run west on metal3 from their trunks to the far drop, and
# each rises on metal4 beside its own edge of comp at mirror places about comp's axis
# into its pin, so both take the same path; grounded tracks above and below them; QB
# drops on comp's west side to the lowest track and runs east to its trunk
lassign $at(comp) cx cy
set xw [expr {$cx - 48.0}]
set xe [expr {$cx + 48.0}]
foreach {net yl} $band { set yband($net) [expr {$cy + $yl}] }
foreach {net name xd} [list x2n INN $xw x2p INP $xe] {
  lassign [pinxy comp $name] px py
  r metal3 [expr {$xw - 0.2}] [expr {$yband($net) - 0.2}] $trunk($net) [expr {$yband($net) + 0.2}]
  via3 $trunk($net) $yband($net)
  lappend reach($net) $yband($net)
  drop $xd $yband($net) $py
  r metal3 $xd [expr {$py - 0.2}] $px [expr {$py + 0.2}]
}
foreach net {g0 g1} {
  r metal3 [expr {$xw - 1.0}] [expr {$yband($net) - 0.2}] $trunk(s1) [expr {$yband($net) + 0.2}]
  via3 $trunk(s1) $yband($net)
  lappend reach(s1) $yband($net)
}
lassign [pinxy comp QB] px py
set xq [expr {$cx - 50.0}]
r metal3 $xq [expr {$py - 0.2}] $px [expr {$py + 0.2}]
drop $xq $py $yband(QB)
r metal3 [expr {$xq - 0.2}] [expr {$yband(QB) - 0.2}] $trunk(QB) [expr {$yband(QB) + 0.2}]
via3 $trunk(QB) $yband(QB)
lappend reach(QB) $yband(QB)

# a grounded track between comp's DOUT branch and x2p's way into INP, east of comp's
# own shield (comp's supplies are the logic's) to the x2 shields
lassign [pinxy comp INP] px py
set ys [expr {$py + 1.0}]
r metal3 [expr {[edge comp e] + 0.5}] [expr {$ys - 0.2}] $trunk(s2) [expr {$ys + 0.2}]
foreach net {s1 s2} {
  via3 $trunk($net) $ys
  lappend reach($net) $ys
}

# ports: the analog inputs up to the north edge, the rest down to the south edge, where
# the logic's supplies join VDD and VSS
foreach net $top { lappend reach($net) $ytop }
foreach net $bottom { lappend reach($net) $ybot }
foreach {logic net y} {VDDL VDD -1.0 VSSL VSS -2.2} {
  r metal3 [expr {$trunk($logic) - 0.2}] [expr {$y - 0.2}] [expr {$trunk($net) + 0.2}] [expr {$y + 0.2}]
  via3 $trunk($logic) $y
  via3 $trunk($net) $y
  lappend reach($logic) $y
}
foreach net $order {
  if {![info exists reach($net)]} { error "trunk $net reaches nothing" }
  set lo [tcl::mathfunc::min {*}$reach($net)]
  set hi [tcl::mathfunc::max {*}$reach($net)]
  if {$net ni $top} { set hi [expr {$hi + 0.2}] }
  if {$net ni $bottom} { set lo [expr {$lo - 0.2}] }
  r metal4 [expr {$trunk($net) - $half($net)}] $lo [expr {$trunk($net) + $half($net)}] $hi
}
foreach net [concat $top $bottom] {
  set y [expr {$net in $top ? $ytop - 0.4 : $ybot}]
  box values [u [expr {$trunk($net) - $half($net)}]] [u $y] [u [expr {$trunk($net) + $half($net)}]] [u [expr {$y + 0.4}]]
  label $net [expr {$net in $top ? "n" : "s"}] metal4
  port make
}

select top cell
puts "revsd size: [box size]"
puts "revsd box: [box values]"
gds write build/layout/revsd.gds
lef write build/layout/revsd.lef -hide
quit -noprompt

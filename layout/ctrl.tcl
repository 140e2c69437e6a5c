drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# a nand of the phase and one condition, then the driver of the enable
proc gate {phase condition out} {
  set b [string tolower $out]_b
  set m [string tolower $out]_m
  return [list \
    [list pfet_01v8 0.84 0.15 VDD $phase $b VDD] \
    [list pfet_01v8 0.84 0.15 VDD $condition $b VDD] \
    [list nfet_01v8 0.84 0.15 $b $phase $m VSS] \
    [list nfet_01v8 0.84 0.15 $m $condition VSS VSS] \
    [list nfet_01v8 1 0.15 VSS $b $out VSS] \
    [list pfet_01v8 2 0.15 VDD $b $out VDD]]
}
# the rails of a row of two gates: supplies next to the devices, then each gate's
# nand nodes and its output; above, the phase, the conditions and the nand outputs
proc gaterails {phase c1 o1 c2 o2} {
  set b1 [string tolower $o1]_b
  set b2 [string tolower $o2]_b
  return [list \
    [list VSS VDD [string tolower $o1]_m $b1 $o1 [string tolower $o2]_m $b2 $o2] \
    [list $phase $c1 $c2 $b1 $b2]]
}
proc inner {o1 o2} {
  set out {}
  foreach o [list $o1 $o2] { lappend out [string tolower $o]_b [string tolower $o]_m }
  return [list inner $out]
}

# test decode: test1_b, normal = TEST1 nor TEST0, test = not normal, refmode = test1_b
# nor TEST0
row ctrl_decode {
  {pfet_01v8 0.84 0.15 VDD TEST1 test1_b VDD}
  {nfet_01v8 0.42 0.15 VSS TEST1 test1_b VSS}
  {nfet_01v8 0.42 0.15 VSS TEST1 normal VSS}
  {nfet_01v8 0.42 0.15 VSS TEST0 normal VSS}
  {pfet_01v8 0.84 0.15 VDD TEST1 normal_s VDD}
  {pfet_01v8 0.84 0.15 normal_s TEST0 normal VDD}
  {pfet_01v8 0.84 0.15 VDD normal test VDD}
  {nfet_01v8 0.42 0.15 VSS normal test VSS}
  {nfet_01v8 0.42 0.15 VSS test1_b refmode VSS}
  {nfet_01v8 0.42 0.15 VSS TEST0 refmode VSS}
  {pfet_01v8 0.84 0.15 VDD test1_b refmode_s VDD}
  {pfet_01v8 0.84 0.15 refmode_s TEST0 refmode VDD}
} {{VSS VDD normal_s refmode_s test1_b normal test refmode} {TEST1 TEST0 normal test1_b}} \
  {inner {normal_s refmode_s test1_b}}

# the enables, two gates a row
row ctrl_p1a [concat [gate P1D normal SIN] [gate P1D test SCM]] [gaterails P1D normal SIN test SCM] [inner SIN SCM]
row ctrl_p1b [concat [gate P1D refmode SREF] [gate P1D TEST0 SCM4]] [gaterails P1D refmode SREF TEST0 SCM4] [inner SREF SCM4]
row ctrl_p2 [concat [gate P2D Q SDP] [gate P2D QB SDN]] [gaterails P2D Q SDP QB SDN] [inner SDP SDN]

# rows stacked from the top, each rail tapped at its row's east end
set rows {ctrl_decode ctrl_p1a ctrl_p1b ctrl_p2}
load ctrl -silent
set y [stack $rows]
set ytop 1.5
set ybot [expr {$y - 0.5}]
set xright 0.0
foreach name $rows { set xright [expr {max($xright, $rail($name,width))}] }

# metal4 spines east of the rows, one a net that joins rows, west to east
set xspine [expr {$xright + 1.0}]
foreach net {VDD VSS TEST0 normal test refmode P1D} {
  set lo 1e9
  set hi -1e9
  foreach t $taps($net) {
    lassign $t x yt
    r metal3 [expr {$x - 0.3}] [expr {$yt - 0.2}] [expr {$xspine + 0.2}] [expr {$yt + 0.2}]
    via3 $xspine $yt
    set lo [expr {min($lo, $yt)}]
    set hi [expr {max($hi, $yt)}]
  }
  if {$net eq "VDD"} { set hi [expr {$ytop + 1.0}]; via3 $xspine $hi }
  if {$net eq "VSS"} { set lo [expr {$ybot - 1.0}]; via3 $xspine $lo }
  r metal4 [expr {$xspine - 0.2}] $lo [expr {$xspine + 0.2}] $hi
  set xspine [expr {$xspine + 1.0}]
}
set xedge [expr {$xspine + 0.5}]

# ports at the east edge, on each one's lowest tap; supplies on wide rails
foreach net {P1D P2D Q QB TEST1 TEST0 SIN SCM SCM4 SREF SDP SDN} {
  lassign [lindex [lsort -real -index 1 $taps($net)] 0] x yt
  r metal3 [expr {$x - 0.3}] [expr {$yt - 0.2}] $xedge [expr {$yt + 0.2}]
  pin $net [expr {$xedge - 0.3}] $yt
}
r metal3 -1.0 $ytop $xedge [expr {$ytop + 2.0}]
r metal3 -1.0 [expr {$ybot - 2.0}] $xedge $ybot
pin VDD [expr {$xedge - 0.3}] [expr {$ytop + 1.0}]
pin VSS [expr {$xedge - 0.3}] [expr {$ybot - 1.0}]

select top cell
puts "ctrl size: [box size]"
gds write build/layout/ctrl.gds
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clkgen.tcl
drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# power-down flop and the clock gating, in signal order so that wires stay short
tightrow clkgen_pd {
  {pfet_01v8 0.84 0.15 VDD CLK clkb VDD}
  {nfet_01v8 0.42 0.15 VSS CLK clkb VSS}
  {nfet_01v8 0.42 0.5 PD clkb master VSS}
  {pfet_01v8 0.42 0.5 PD CLK master VDD}
  {pfet_01v8 0.84 0.5 VDD master master_b VDD}
  {nfet_01v8 0.42 0.5 VSS master master_b VSS}
  {nfet_01v8 0.42 0.5 VSS master_b master_fb VSS}
  {pfet_01v8 0.42 0.5 VDD master_b master_fb VDD}
  {pfet_01v8 0.42 0.5 master_fb clkb master VDD}
  {nfet_01v8 0.42 0.5 master_fb CLK master VSS}
  {nfet_01v8 0.42 0.5 master_b CLK slave VSS}
  {pfet_01v8 0.42 0.5 master_b clkb slave VDD}
  {pfet_01v8 0.84 0.5 VDD slave pd_sync VDD}
  {nfet_01v8 0.42 0.5 VSS slave pd_sync VSS}
  {nfet_01v8 0.42 0.5 VSS pd_sync slave_fb VSS}
  {pfet_01v8 0.42 0.5 VDD pd_sync slave_fb VDD}
  {pfet_01v8 0.42 0.5 slave_fb CLK slave VDD}
  {nfet_01v8 0.42 0.5 slave_fb clkb slave VSS}
  {pfet_01v8 0.84 0.15 VDD slave PDS VDD}
  {nfet_01v8 0.42 0.15 VSS slave PDS VSS}
  {nfet_01v8 0.42 0.15 VSS CLK clock1_b VSS}
  {nfet_01v8 0.42 0.15 VSS pd_sync clock1_b VSS}
  {pfet_01v8 1.68 0.15 VDD CLK clock1_s VDD}
  {pfet_01v8 1.68 0.15 clock1_s pd_sync clock1_b VDD}
  {pfet_01v8 0.84 0.15 VDD clock1_b clock2 VDD}
  {nfet_01v8 0.42 0.15 VSS clock1_b clock2 VSS}
} {VSS VDD CLK PD PDS clock1_b clock2}

# both phases drawn alike from one list, so that their nets see the same wiring
proc phase {k clock other} {
  set out [expr {$k == 1 ? "P1" : "P2"}]
  set devices {}
  foreach d {
    {nfet_01v8 0.42 0.15 VSS CLOCK g# VSS}
    {nfet_01v8 0.42 0.15 g# OTHER VSS VSS}
    {pfet_01v8 1.68 0.15 VDD CLOCK g#_s VDD}
    {pfet_01v8 1.68 0.15 g#_s OTHER g# VDD}
    {pfet_01v8 0.42 1.5 VDD g# s# VDD}
    {nfet_01v8 0.42 4 VSS g# s# VSS}
    {nfet_01v8 4 6 VSS s# VSS VSS}
    {nfet_01v8 0.42 0.15 VSS s# f# VSS}
    {pfet_01v8 0.84 0.15 VDD s# f# VDD}
    {pfet_01v8 1.68 0.15 VDD f# b# VDD}
    {nfet_01v8 0.84 0.15 VSS f# b# VSS}
    {nfet_01v8 2 0.15 VSS b# OUT VSS}
    {pfet_01v8 4 0.15 VDD b# OUT VDD}
    {pfet_01v8 0.42 1.5 VDD OUT sd# VDD}
    {nfet_01v8 0.42 4 VSS OUT sd# VSS}
    {nfet_01v8 4 3 VSS sd# VSS VSS}
    {nfet_01v8 0.42 0.15 VSS sd# fd# VSS}
    {pfet_01v8 0.84 0.15 VDD sd# fd# VDD}
    {pfet_01v8 1.68 0.15 VDD fd# bd# VDD}
    {nfet_01v8 0.84 0.15 VSS fd# bd# VSS}
    {nfet_01v8 1 0.15 VSS bd# OUTD VSS}
    {pfet_01v8 2 0.15 VDD bd# OUTD VDD}
  } {
    lappend devices [string map [list # $k CLOCK $clock OTHER $other OUTD ${out}D OUT $out] $d]
  }
  tightrow clkgen_phase$k $devices [list VSS VDD $clock $other $out ${out}D]
}
phase 1 clock1_b P2D
phase 2 clock2 P1D

# rows stacked, pd on top, each net that leaves its row tapped at the row's end
load clkgen -silent
set y [stack {clkgen_pd clkgen_phase1 clkgen_phase2}]
set ytop 1.5
set ybot [expr {$y - 0.5}]

set xright 0.0
foreach name {clkgen_pd clkgen_phase1 clkgen_phase2} { set xright [expr {max($xright, $rail($name,width))}] }

# spines east of the rows; P1D and P2D span the same height, so that the two
# delayed phases carry equal wire
set xspine [expr {$xright + 1.0}]
set equal {}
foreach net {P1D P2D} { foreach t $taps($net) { lappend equal [lindex $t 1] } }
foreach net {VDD VSS clock1_b clock2 P1D P2D} {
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
  if {$net in {P1D P2D}} {
    set lo [tcl::mathfunc::min {*}$equal]
    set hi [tcl::mathfunc::max {*}$equal]
  }
  if {$lo < $hi} { r metal4 [expr {$xspine - 0.2}] $lo [expr {$xspine + 0.2}] $hi }
  set xspine [expr {$xspine + 1.0}]
}
set xedge [expr {$xspine + 0.5}]

# ports at the east edge, on each one's lowest tap
foreach net {CLK PD PDS P1 P1D P2 P2D} {
  set t [lindex [lsort -real -index 1 $taps($net)] 0]
  lassign $t x yt
  r metal3 [expr {$x - 0.3}] [expr {$yt - 0.2}] $xedge [expr {$yt + 0.2}]
  pin $net [expr {$xedge - 0.3}] $yt
}

# wide supply rails above and below the rows
r metal3 -1.0 $ytop $xedge [expr {$ytop + 2.0}]
r metal3 -1.0 [expr {$ybot - 2.0}] $xedge $ybot
pin VDD [expr {$xedge - 0.3}] [expr {$ytop + 1.0}]
pin VSS [expr {$xedge - 0.3}] [expr {$ybot - 1.0}]

select top cell
puts "clkgen size: [box size]"
gds write build/layout/clkgen.gds
quit -noprompt

drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# clock inverter, master latch and the clock gated by pd_sync into clock1_b and clock2
row clkgen_master {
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
  {nfet_01v8 0.42 0.15 VSS CLK clock1_b VSS}
  {nfet_01v8 0.42 0.15 VSS pd_sync clock1_b VSS}
  {pfet_01v8 1.68 0.15 VDD CLK clock1_s VDD}
  {pfet_01v8 1.68 0.15 clock1_s pd_sync clock1_b VDD}
  {pfet_01v8 0.84 0.15 VDD clock1_b clock2 VDD}
  {nfet_01v8 0.42 0.15 VSS clock1_b clock2 VSS}
} {{VSS VDD PD clkb master master_b master_fb clock1_s clock1_b clock2} {CLK clkb master master_b pd_sync clock1_b}} \
  {inner {master master_fb clock1_s}}

# slave latch, whose output is pd_sync, and PDS = not slave
row clkgen_slave {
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
} {{VSS VDD master_b slave pd_sync slave_fb PDS} {CLK clkb slave pd_sync}} {inner {slave slave_fb}}

# both phases drawn alike from one list; the rails of the nets inside a row end at their
# last tap, so that the delay chains carry no more wire than they need
proc phase {k clock other} {
  set out [expr {$k == 1 ? "P1" : "P2"}]
  set map [list # $k CLOCK $clock OTHER $other OUTD ${out}D OUT $out]
  set a {}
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
  } { lappend a [string map $map $d] }
  set b {}
  foreach d {
    {pfet_01v8 0.42 1.5 VDD OUT sd# VDD}
    {nfet_01v8 0.42 4 VSS OUT sd# VSS}
    {nfet_01v8 4 3 VSS sd# VSS VSS}
    {nfet_01v8 0.42 0.15 VSS sd# fd# VSS}
    {pfet_01v8 0.84 0.15 VDD sd# fd# VDD}
    {pfet_01v8 1.68 0.15 VDD fd# bd# VDD}
    {nfet_01v8 0.84 0.15 VSS fd# bd# VSS}
    {nfet_01v8 1 0.15 VSS bd# OUTD VSS}
    {pfet_01v8 2 0.15 VDD bd# OUTD VDD}
  } { lappend b [string map $map $d] }
  row clkgen_phase${k}a $a [string map $map {{VSS VDD g#_s g# s# f# b# OUT} {CLOCK OTHER g# s# f# b#}}] \
    [string map $map {inner {g#_s g# s# f# b#}}]
  row clkgen_phase${k}b $b [string map $map {{VSS VDD sd# fd# bd# OUTD} {OUT sd# fd# bd#}}] \
    [string map $map {inner {sd# fd# bd#}}]
}
phase 1 clock1_b P2D
phase 2 clock2 P1D

# three bands of two rows, the west row drawn as is and the east row mirrored, so that
# both end their rails on the spine column between them
set bands {{clkgen_master clkgen_slave} {clkgen_phase1a clkgen_phase1b} {clkgen_phase2a clkgen_phase2b}}

# spine column, west to east. Where a west row's rail and an east row's rail share a
# track, the west one's spine lies west of the east one's, so that their stubs never meet
set spines {VSS VDD PD CLK clkb master_b pd_sync clock1_b clock2 P1 P2 P1D P2D}
set j0 0.0
foreach band $bands { set j0 [expr {max($j0, $rail([lindex $band 0],width))}] }
set k 0
foreach net $spines {
  set xs($net) [expr {$j0 + 0.5 + $k}]
  incr k
}
set j1 [expr {$j0 + 0.5 + $k}]

# the bands from the top down, rails of both rows on one grid
load clkgen -silent
set ytop 1.5
set y 0.0
set xeast 0.0
foreach band $bands {
  lassign $band west east
  set y [expr {$y - max($rail($west,top), $rail($east,top))}]
  box values 0 0 0 0
  getcell $west child 0 0 parent [u [expr {$j0 - $rail($west,width)}]] [u $y]
  box values 0 0 0 0
  getcell $east h child 0 0 parent [u [expr {$j1 + $rail($east,width)}]] [u $y]
  set xeast [expr {max($xeast, $j1 + $rail($east,width))}]
  foreach side {west east} {
    set name [set $side]
    foreach key [array names track $name,*] {
      lassign [split $key ,] - net s
      set at($side,$net,$s) [expr {$y + $track($key)}]
    }
  }
  foreach key [array names at] {
    lassign [split $key ,] side net s
    if {$net ni $spines} { continue }
    set yt $at($key)
    if {$side eq "west"} {
      r metal3 [expr {$j0 - 0.8}] [expr {$yt - 0.2}] [expr {$xs($net) + 0.2}] [expr {$yt + 0.2}]
    } else {
      r metal3 [expr {$xs($net) - 0.2}] [expr {$yt - 0.2}] [expr {$j1 + 0.8}] [expr {$yt + 0.2}]
    }
    via3 $xs($net) $yt
    lappend reach($net) $yt
  }
  # ports of the east row run on along their own track to the east edge
  foreach net {CLK PDS P1 P1D P2 P2D} {
    foreach s {b t} {
      if {[info exists at(east,$net,$s)] && ![info exists port($net)]} { set port($net) $at(east,$net,$s) }
    }
  }
  array unset at
  set y [expr {$y + min($rail($west,bottom), $rail($east,bottom)) - 1.0}]
}
set ybot [expr {$y - 0.5}]
set xedge [expr {$xeast + 0.5}]

# spines; VDD and VSS reach the supply rails, PD rises past VDD to its port, and P1D
# and P2D span the same height, so that the two delayed phases carry equal wire
lappend reach(VDD) [expr {$ytop + 1.0}]
lappend reach(VSS) [expr {$ybot - 1.0}]
via3 $xs(VDD) [expr {$ytop + 1.0}]
via3 $xs(VSS) [expr {$ybot - 1.0}]
set ypd [expr {$ytop + 2.7}]
lappend reach(PD) $ypd
via3 $xs(PD) $ypd
set equal [concat $reach(P1D) $reach(P2D)]
set reach(P1D) $equal
set reach(P2D) $equal
foreach net $spines {
  set lo [tcl::mathfunc::min {*}$reach($net)]
  set hi [tcl::mathfunc::max {*}$reach($net)]
  r metal4 [expr {$xs($net) - 0.2}] [expr {$lo - 0.2}] [expr {$xs($net) + 0.2}] [expr {$hi + 0.2}]
}

# ports at the east edge
foreach net {CLK PDS P1 P1D P2 P2D} {
  r metal3 [expr {$j1 + 1.0}] [expr {$port($net) - 0.2}] $xedge [expr {$port($net) + 0.2}]
  pin $net [expr {$xedge - 0.3}] $port($net)
}
r metal3 [expr {$xs(PD) - 0.2}] [expr {$ypd - 0.2}] $xedge [expr {$ypd + 0.2}]
pin PD [expr {$xedge - 0.3}] $ypd

# wide supply rails above and below the rows
r metal3 -1.0 $ytop $xedge [expr {$ytop + 2.0}]
r metal3 -1.0 [expr {$ybot - 2.0}] $xedge $ybot
pin VDD [expr {$xedge - 0.3}] [expr {$ytop + 1.0}]
pin VSS [expr {$xedge - 0.3}] [expr {$ybot - 1.0}]

select top cell
puts "clkgen size: [box size]"
gds write build/layout/clkgen.gds
quit -noprompt

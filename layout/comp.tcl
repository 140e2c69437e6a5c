# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comp.tcl
drc off
snap internal
file mkdir build/layout

source layout/lib.tcl

# one half of the comparator is drawn once, as the INP side, and placed twice, the
# second copy mirrored about the centre line so that it becomes the INN side. The
# sides are then mirror images down to every wire, so DP and DN, LP and LN carry equal
# capacitance: 0.5 fF more on DP alone already turns a 1 mV decision around.
# Inside a half, X stands for the other side's LP and Y for the other side's Q.

# nmos row: the input device next to the centre line, a dummy at each end
row comp_nrow {
  {nfet_01v8 4 0.5 VSS VSS VSS VSS}
  {nfet_01v8 4 0.5 DP INP TAIL VSS}
  {nfet_01v8 1 0.15 LP X DP VSS}
  {nfet_01v8 0.42 0.15 BP LP VSS VSS}
  {nfet_01v8 0.84 0.15 SB BP VSS VSS}
  {nfet_01v8 0.84 0.15 Q SB SQ VSS}
  {nfet_01v8 0.84 0.15 SQ Y VSS VSS}
  {nfet_01v8 0.84 0.15 VSS VSS VSS VSS}
} {{TAIL DP LP SB VSS BP Q SQ} {X INP LP SB Y BP}}

# pmos row: resets, latch load, buffer, set inverter and the nand of Q
row comp_prow {
  {pfet_01v8 0.42 0.15 VDD VDD VDD VDD}
  {pfet_01v8 0.42 0.15 DP rst VDD VDD}
  {pfet_01v8 1 0.15 LP X VDD VDD}
  {pfet_01v8 0.42 0.15 LP rst VDD VDD}
  {pfet_01v8 1 0.15 BP LP VDD VDD}
  {pfet_01v8 0.84 0.15 SB BP VDD VDD}
  {pfet_01v8 0.84 0.15 Q SB VDD VDD}
  {pfet_01v8 0.84 0.15 Q Y VDD VDD}
  {pfet_01v8 0.84 0.15 VDD VDD VDD VDD}
} {{DP LP SB VDD BP Q} {X rst LP SB Y BP}}

# shared clock logic, with the tail last so that TAIL stays short
set clkdevices {
  {pfet_01v8 0.84 0.15 rn_s CLK VDD VDD}
  {pfet_01v8 0.84 0.15 rst_n ck_d rn_s VDD}
  {pfet_01v8 0.42 0.15 ten_b CLK VDD VDD}
  {pfet_01v8 0.42 0.15 ten_b ck_d VDD VDD}
  {pfet_01v8 0.84 0.15 tail_en ten_b VDD VDD}
  {pfet_01v8 0.42 1 ck_b CLK VDD VDD}
  {pfet_01v8 0.42 1 ck_d ck_b VDD VDD}
  {pfet_01v8 0.84 0.15 rst rst_n VDD VDD}
  {nfet_01v8 0.42 0.15 rst rst_n VSS VSS}
  {nfet_01v8 0.42 1 ck_d ck_b VSS VSS}
  {nfet_01v8 0.42 1 ck_b CLK VSS VSS}
  {nfet_01v8 0.84 0.15 ten_b CLK tn_m VSS}
  {nfet_01v8 0.84 0.15 tn_m ck_d VSS VSS}
  {nfet_01v8 0.42 0.15 rst_n CLK VSS VSS}
  {nfet_01v8 0.42 0.15 rst_n ck_d VSS VSS}
  {nfet_01v8 0.42 0.15 tail_en ten_b VSS VSS}
  {nfet_01v8 0.5 1 TAIL tail_en VSS VSS}
}
row comp_clk $clkdevices {{rst_n ten_b ck_b VSS TAIL rn_s tn_m VDD ck_d tail_en rst} {ck_b ten_b rst_n CLK ck_d tail_en}}

# x of the left terminal of the last device of a row, by the placement rule of row
proc lastleft {devices} {
  global half
  set x 0.0
  set last ""
  foreach d $devices {
    lassign $d model w l
    set type [string index $model 0]
    lassign $half([device $model $w $l]) hx hy
    if {$last ne ""} { set x [expr {$x + ($type eq $last ? 1.0 : 2.2)}] }
    set xc [expr {$x + $hx}]
    set x [expr {$xc + $hx}]
    set last $type
  }
  return [expr {$xc - $l / 2.0 - 0.145}]
}

# latch node capacitor
set mimsize 5
mimcell comp_mim $mimsize $mimsize

# the half: nmos row, pmos row above, spines east of both, capacitor below
load comp_half -silent
set yrow(comp_nrow) 0.0
set yrow(comp_prow) [expr {$rail(comp_nrow,top) + 1.5 - $rail(comp_prow,bottom)}]
set xend 0.0
foreach name {comp_nrow comp_prow} {
  box values 0 0 0 0
  getcell $name child 0 0 parent 0 [u $yrow($name)]
  set xend [expr {max($xend, $rail($name,width))}]
}

# the centre-line nets run out to the half's west edge, where the bridges meet them
foreach {name net} {comp_nrow TAIL comp_nrow VSS comp_prow rst comp_prow VDD} {
  set y [expr {$yrow($name) + $rail($name,$net)}]
  r metal3 -0.3 [expr {$y - 0.2}] $rail($name,width) [expr {$y + 0.2}]
}

# spines: the nets that cross to the other side run up the centre channel, west of
# the rows, and the rest east of them
set spines {LP X Q Y DP BP SB VSS VDD}
set k 0
foreach net {LP X Q Y} {
  incr k
  set sx($net) [expr {-1.0 * $k}]
}
set k 0
foreach net {DP VSS BP VDD SB} {
  set sx($net) [expr {$xend + 1.0 + 1.0 * $k}]
  incr k
}
foreach net $spines {
  set lo($net) 1e9
  set hi($net) -1e9
}
foreach name {comp_nrow comp_prow} {
  foreach net $spines {
    if {![info exists rail($name,$net)]} { continue }
    set y [expr {$yrow($name) + $rail($name,$net)}]
    if {$sx($net) < 0} {
      r metal3 [expr {$sx($net) - 0.2}] [expr {$y - 0.2}] $rail($name,width) [expr {$y + 0.2}]
    } else {
      r metal3 [expr {$rail($name,width) - 0.8}] [expr {$y - 0.2}] [expr {$sx($net) + 0.2}] [expr {$y + 0.2}]
    }
    via3 $sx($net) $y
    set lo($net) [expr {min($lo($net), $y)}]
    set hi($net) [expr {max($hi($net), $y)}]
  }
}

# capacitor under the nmos row: its top plate rises on metal4 to the LP rail, its
# bottom plate contact to the VSS rail
set yvss [expr {$yrow(comp_nrow) + $rail(comp_nrow,VSS)}]
set ylp [expr {$yrow(comp_nrow) + $rail(comp_nrow,LP)}]
set ylow [expr {$yrow(comp_nrow) + $rail(comp_nrow,bottom) + 0.2}]
set ymim [expr {$ylow - 1.5 - $mimsize / 2.0 - 0.2}]
set xmim [expr {$rail(comp_nrow,width) - $mimsize / 2.0 - 4.0}]
box values 0 0 0 0
getcell comp_mim child 0 0 parent [u $xmim] [u $ymim]
set xtop [expr {$xmim + 1.0}]
r metal4 [expr {$xtop - 0.5}] [expr {$ymim + $mimsize / 2.0 - 1.0}] [expr {$xtop + 0.5}] [expr {$ylp + 0.2}]
r metal3 [expr {$xtop - 0.3}] [expr {$ylp - 0.2}] $rail(comp_nrow,width) [expr {$ylp + 0.2}]
via3 $xtop $ylp
set xbot [expr {$xmim + $mimsize / 2.0 + 0.67}]
r metal4 [expr {$xbot - 0.24}] [expr {$ymim + $mimsize / 2.0 - 0.5}] [expr {$xbot + 0.24}] $yvss
via3 $xbot $yvss
set halfbottom [expr {$ymim - $mimsize / 2.0 - 0.2}]
set halftop [expr {$yrow(comp_prow) + $rail(comp_prow,top)}]

# the whole block: the half east of the centre line and its mirror image west of it
load comp -silent
set gap 6.0
box values 0 0 0 0
getcell comp_half child 0 0 parent [u $gap] 0
lassign [select bbox] x1 y1 x2 y2
box values 0 0 0 0
getcell comp_half child 0 0 parent [u [expr {-$gap - 200.0}]] 0
sideways
lassign [select bbox] m1 n1 m2 n2
move e [expr {-$x2 - $m1}]

# a point of the half, as seen in each copy
proc east {x} { global gap; return [expr {$gap + $x}] }
proc west {x} { global gap; return [expr {-$gap - $x}] }

# bridges across the centre line
foreach {name net} {comp_nrow TAIL comp_nrow VSS comp_prow rst comp_prow VDD} {
  set y [expr {$yrow($name) + $rail($name,$net)}]
  set ybridge($net) $y
  r metal3 [west -0.2] [expr {$y - 0.2}] [east -0.2] [expr {$y + 0.2}]
}

# clock row above, its tail on the centre line; TAIL comes down that line, rst beside it
set yclk [expr {$halftop + 2.5 - $rail(comp_clk,bottom)}]
set xclk [expr {-[lastleft $clkdevices]}]
box values 0 0 0 0
getcell comp_clk child 0 0 parent [u $xclk] [u $yclk]
set clkright [expr {$xclk + $rail(comp_clk,width)}]
foreach net {TAIL rst CLK VDD VSS} { set yc($net) [expr {$yclk + $rail(comp_clk,$net)}] }
drop 0.0 $ybridge(TAIL) $yc(TAIL)
drop 1.2 $ybridge(rst) $yc(rst)

# cross connections in the channel under the rows: each side's LP meets the other
# side's X, and Q meets Y, with LP and LN 1.5 um apart and each beside one output
set xsym [east [expr {$sx(SB) + 1.5}]]
set xwest [expr {min(-$xsym, $xclk - 1.0)}]
set xedge [expr {max($xsym, $clkright + 1.0)}]
set y [expr {$ylow - 1.0}]
foreach {name step} {C 1.0 A 1.5 B 1.0 D 1.0} {
  set yt($name) $y
  set y [expr {$y - $step}]
}
set yvssrail [expr {min($y, $halfbottom) - 2.5}]
foreach {name from to} {A LP X B X LP C Q Y D Y Q} {
  set xa [east $sx($from)]
  set xb [west $sx($to)]
  r metal3 [expr {min($xa, $xb) - 0.2}] [expr {$yt($name) - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$yt($name) + 0.2}]
  via3 $xa $yt($name)
  via3 $xb $yt($name)
  set lo(east,$from) $yt($name)
  set lo(west,$to) $yt($name)
}

# supply rails: VSS along the bottom and the top, VDD along the top
set yvddrail [expr {$yclk + $rail(comp_clk,top) + 1.5}]
set yvsstop [expr {$yvddrail + 2.5}]
foreach y [list $yvssrail $yvddrail $yvsstop] {
  r metal3 $xwest [expr {$y - 1.0}] $xedge [expr {$y + 1.0}]
}
foreach x [list [east $sx(VSS)] [west $sx(VSS)]] {
  via3 $x $yvssrail
  via3 $x $yvsstop
}
foreach x [list [east $sx(VDD)] [west $sx(VDD)]] { via3 $x $yvddrail }
drop [expr {$clkright - 0.5}] $yc(VSS) $yvsstop
drop [expr {$xclk + 1.5}] $yc(VDD) $yvddrail

# spines, mirrored; the cross runs and the rails stretch them
foreach net $spines {
  foreach side {east west} {
    set bottom $lo($net)
    set top $hi($net)
    if {[info exists lo($side,$net)]} { set bottom $lo($side,$net) }
    if {$net eq "VSS"} {
      set bottom [expr {$yvssrail - 0.2}]
      set top $yvsstop
    }
    if {$net eq "VDD"} { set top $yvddrail }
    set x [$side $sx($net)]
    r metal4 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
  }
}

# ports on the outer edges: INP, Q on the east side, INN, QB on the west, CLK west
set yinp [expr {$yrow(comp_nrow) + $rail(comp_nrow,INP)}]
set yq [expr {$yrow(comp_prow) + $rail(comp_prow,Q)}]
foreach y [list $yinp $yq] {
  r metal3 [east [expr {$rail(comp_nrow,width) - 0.8}]] [expr {$y - 0.2}] $xsym [expr {$y + 0.2}]
  r metal3 [expr {-$xsym}] [expr {$y - 0.2}] [west [expr {$rail(comp_nrow,width) - 0.8}]] [expr {$y + 0.2}]
}
r metal3 $xwest [expr {$yc(CLK) - 0.2}] [expr {$xclk + 3.0}] [expr {$yc(CLK) + 0.2}]
pin INP [expr {$xsym - 0.2}] $yinp
pin INN [expr {-$xsym + 0.2}] $yinp
pin Q [expr {$xsym - 0.2}] $yq
pin QB [expr {-$xsym + 0.2}] $yq
pin CLK [expr {$xwest + 0.2}] $yc(CLK)
pin VSS [expr {$xwest + 0.2}] $yvssrail
pin VDD [expr {$xwest + 0.2}] $yvddrail

select top cell
puts "comp size: [box size]"
gds write build/layout/comp.gds
quit -noprompt
